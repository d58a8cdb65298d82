// Test input: a register file whose defaults lost their widths and one name.
module wrap_regs;
    localparam logic [15:0] VVAR_WAIT_DEFAULT     = 32768;
    localparam logic [15:0] PUMP_WAIT_DEFAULT     = 16'd100;
    localparam logic [15:0] SEARCH_WINDOW_DEFAULT = 16'd2048;
    localparam logic [15:0] TRIM_WINDOW_DEFAULT   = 16'd8192;
    localparam logic [15:0] TRIM_TARGT_DEFAULT    = 16'd2574;
    localparam logic [15:0] LOCK_WINDOWS_DEFAULT  = 16'd16;
endmodule
