// ----------------------------------------------------------------------------
// wrap_regs.sv    wrap_ctrl register block
// ----------------------------------------------------------------------------
module wrap_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic [15:0] status,
    output logic        override,
    output logic        valid_set,
    output logic        recal,
    output logic [15:0] vvar_wait,
    output logic [15:0] pump_wait,
    output logic [15:0] search_window,
    output logic [15:0] trim_window,
    output logic [15:0] trim_target,
    output logic [15:0] lock_windows,
    output logic [11:0] codes
);

    // addresses
    localparam logic [3:0] CONTROL       = 4'd0;
    localparam logic [3:0] VVAR_WAIT     = 4'd1;
    localparam logic [3:0] PUMP_WAIT     = 4'd2;
    localparam logic [3:0] SEARCH_WINDOW = 4'd3;
    localparam logic [3:0] TRIM_WINDOW   = 4'd4;
    localparam logic [3:0] TRIM_TARGET   = 4'd5;
    localparam logic [3:0] LOCK_WINDOWS  = 4'd6;
    localparam logic [3:0] CODES         = 4'd7;
    localparam logic [3:0] STATUS        = 4'd8;

    // defaults
    // pump_wait covers the pump's wake (pump_wake row, at most 75 % of it).
    // trim_target is 2059 / g for the detector and pump gain g = 0.856 of the
    // model fitted at tt.
    localparam logic [15:0] VVAR_WAIT_DEFAULT     = 16'd32768;
    localparam logic [15:0] PUMP_WAIT_DEFAULT     = 16'd96;
    localparam logic [15:0] SEARCH_WINDOW_DEFAULT = 16'd2048;
    localparam logic [15:0] TRIM_WINDOW_DEFAULT   = 16'd8192;
    localparam logic [15:0] TRIM_TARGET_DEFAULT   = 16'd2406;
    localparam logic [15:0] LOCK_WINDOWS_DEFAULT  = 16'd16;

    logic write_control;

    assign write_control = reg_we && reg_addr == CONTROL;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            override      <= 1'b0;
            valid_set     <= 1'b0;
            recal         <= 1'b0;
            vvar_wait     <= VVAR_WAIT_DEFAULT;
            pump_wait     <= PUMP_WAIT_DEFAULT;
            search_window <= SEARCH_WINDOW_DEFAULT;
            trim_window   <= TRIM_WINDOW_DEFAULT;
            trim_target   <= TRIM_TARGET_DEFAULT;
            lock_windows  <= LOCK_WINDOWS_DEFAULT;
            codes         <= '0;
        end else begin
            // valid_set and recal act on the write and read back as 0
            valid_set <= write_control && reg_wdata[0] && reg_wdata[1];
            recal     <= write_control && reg_wdata[2];
            if (reg_we)
                case (reg_addr)
                    CONTROL:       override      <= reg_wdata[0];
                    VVAR_WAIT:     vvar_wait     <= reg_wdata;
                    PUMP_WAIT:     pump_wait     <= reg_wdata;
                    SEARCH_WINDOW: search_window <= reg_wdata;
                    TRIM_WINDOW:   trim_window   <= reg_wdata;
                    TRIM_TARGET:   trim_target   <= reg_wdata;
                    LOCK_WINDOWS:  lock_windows  <= reg_wdata;
                    CODES:         codes         <= reg_wdata[11:0];
                    default: ;
                endcase
        end

    // Read data is registered, so that no input reaches an output at once.
    // d_cosim dropped register writes while reg_rdata followed reg_addr
    // combinationally.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                CONTROL:       reg_rdata <= {15'd0, override};
                VVAR_WAIT:     reg_rdata <= vvar_wait;
                PUMP_WAIT:     reg_rdata <= pump_wait;
                SEARCH_WINDOW: reg_rdata <= search_window;
                TRIM_WINDOW:   reg_rdata <= trim_window;
                TRIM_TARGET:   reg_rdata <= trim_target;
                LOCK_WINDOWS:  reg_rdata <= lock_windows;
                CODES:         reg_rdata <= {4'd0, codes};
                STATUS:        reg_rdata <= status;
                default:       reg_rdata <= '0;
            endcase

endmodule
