// ----------------------------------------------------------------------------
// wrap_ctrl.sv    WRAP control logic top level
// ----------------------------------------------------------------------------
module wrap_ctrl (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rst_n,
    input  logic        standby,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        ref_pfd,
    output logic [3:0]  band, trim, tap,
    output logic        force_tap, offp, offn, hold,
    output logic        en_bias, en_vco, en_buf, en_cp, en_pfd, div_rst,
    output logic        cal_valid, cal_fail, lock, loss
);

    localparam int COUNT_BITS = 18;

    logic                  free_clk, reset_n, standby_sync, parked, clock_on, clk;
    logic                  override, valid_set, recal;
    logic [15:0]           vvar_wait, pump_wait, search_window, trim_window;
    logic [15:0]           trim_target, lock_windows;
    logic [11:0]           codes;
    logic [3:0]            seq_band, seq_trim, seq_tap;
    logic [COUNT_BITS-1:0] fb_gray, ref_gray, count;

    // ------------------------------------------------------------------------
    // Free reference domain
    // ------------------------------------------------------------------------
    // The free branch keeps this one small buffer, and clock tree synthesis
    // skips its net (flow/free_clock_cts.tcl). A tree of clkbuf_16 here would
    // toggle through standby. clkbuf_2 drives four flops and the gate.
    sky130_fd_sc_hd__clkbuf_2 free_buffer (
        .A(ref_clk), .X(free_clk));

    // Reset is asserted at once and released two reference edges later.
    sync2 reset_sync (
        .clk(free_clk), .rst_n(rst_n), .d(1'b1), .q(reset_n));

    sync2 wake_sync (
        .clk(free_clk), .rst_n(rst_n), .d(standby), .q(standby_sync));

    // One gate stops the logic and the detector's reference. The kit cell
    // latches clock_on while ref_clk is low, so the gated clock never glitches.
    assign clock_on = !(parked && standby_sync);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE(clock_on), .CLK(free_clk), .GCLK(clk));

    // The detector turns a slower ref edge than fb's into static phase
    // error, so ref_pfd leaves through a kept clkbuf_16 and not through the
    // flow's port buffer, which is a delay cell.
    sky130_fd_sc_hd__clkbuf_16 ref_buffer (
        .A(clk), .X(ref_pfd));

    // ------------------------------------------------------------------------
    // fb count into the logic's domain
    // ------------------------------------------------------------------------
    fb_counter #(.WIDTH(COUNT_BITS)) fb_count (
        .fb(fb), .rst_n(rst_n), .gray(fb_gray));

    sync2 #(.WIDTH(COUNT_BITS)) count_sync (
        .clk(clk), .rst_n(reset_n), .d(fb_gray), .q(ref_gray));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= '0;
        else
            for (int i = 0; i < COUNT_BITS; i++)
                count[i] <= ^(ref_gray >> i);

    // ------------------------------------------------------------------------
    // Registers and sequencer
    // ------------------------------------------------------------------------
    wrap_regs registers (
        .clk(clk), .rst_n(reset_n),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .status({tap, trim, band, loss, lock, cal_fail, cal_valid}),
        .override(override), .valid_set(valid_set), .recal(recal),
        .vvar_wait(vvar_wait), .pump_wait(pump_wait),
        .search_window(search_window), .trim_window(trim_window),
        .trim_target(trim_target), .lock_windows(lock_windows),
        .codes(codes));

    wrap_seq #(.COUNT_BITS(COUNT_BITS)) sequencer (
        .clk(clk), .rst_n(reset_n), .standby(standby_sync), .count(count),
        .valid_set(valid_set), .recal(recal), .codes(codes),
        .vvar_wait(vvar_wait), .pump_wait(pump_wait),
        .search_window(search_window), .trim_window(trim_window),
        .trim_target(trim_target), .lock_windows(lock_windows),
        .band(seq_band), .trim(seq_trim), .tap(seq_tap),
        .force_tap(force_tap), .offp(offp), .offn(offn), .hold(hold),
        .en_bias(en_bias), .en_vco(en_vco), .en_buf(en_buf),
        .en_cp(en_cp), .en_pfd(en_pfd), .div_rst(div_rst),
        .cal_valid(cal_valid), .cal_fail(cal_fail), .lock(lock), .loss(loss),
        .parked(parked));

    // override drives the codes register onto the analog blocks
    assign band = override ? codes[3:0]  : seq_band;
    assign trim = override ? codes[7:4]  : seq_trim;
    assign tap  = override ? codes[11:8] : seq_tap;

endmodule
