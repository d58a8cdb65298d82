// ----------------------------------------------------------------------------
// ctrl_tb.sv    wrap_ctrl sequences around a behavioural oscillator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_tb;

    // ------------------------------------------------------------------------
    // Plant
    // ------------------------------------------------------------------------
    // Band b runs at 3.2 GHz + (position - b) x 38 MHz at the centre tap, with
    // 130 MHz/V up to the knee and 40 MHz/V above it. Forced offsets equal
    // four tap steps at 1.8 V.
    localparam real VDD       = 1.8;
    localparam real PERIOD    = 10.0;
    localparam real TARGET    = 3.2e9;
    localparam real CENTRE    = 15.0 / 32.0 * VDD;
    localparam real OFFSET    = 0.225;
    localparam real KNEE      = 1.1;
    localparam real GAIN      = 130e6;
    localparam real GAIN_TOP  = 40e6;
    localparam real BAND_STEP = 38e6;
    localparam real SHARE     = 3.0 / 8.0;
    localparam int  SETTLE    = 256;
    localparam int  FIRST     = 5;

    logic        ref_clk = 1'b0, fb = 1'b0, rst_n = 1'b1, standby = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        ref_pfd;
    logic [3:0]  band, trim, tap;
    logic        force_tap, offp, offn, hold;
    logic        en_bias, en_vco, en_buf, en_cp, en_pfd, div_rst;
    logic        cal_valid, cal_fail, lock, loss;

    wrap_ctrl dut (.*);

    real position = 7.5;
    real drift    = 0.0;
    real jump     = 0.0;
    real skew     = 1.0;
    bit  dead     = 1'b0;

    function automatic real tap_volts(input int p);
        return (8.0 + p) / 32.0 * VDD;
    endfunction

    function automatic real lock_volts(input int b);
        return CENTRE - (position - b) * BAND_STEP / GAIN;
    endfunction

    function automatic real osc(input int b, input real v);
        real f;
        f = TARGET + (position - b) * BAND_STEP;
        if (v < KNEE)
            return f + GAIN * (v - CENTRE);
        return f + GAIN * (KNEE - CENTRE) + GAIN_TOP * (v - KNEE);
    endfunction

    function automatic real control();
        if (force_tap)
            return tap_volts(tap) + (offp ? OFFSET : 0.0) - (offn ? OFFSET : 0.0);
        if (hold)
            return tap_volts(tap);
        return lock_volts(band);
    endfunction

    // The closed loop is taken as locked, with fb at the reference period
    // plus the drift and frequency jump that a case sets.
    function automatic bit closed();
        return en_pfd && en_cp && !force_tap;
    endfunction

    function automatic real fb_period();
        if (closed())
            return PERIOD * (1.0 + drift) / (1.0 + jump);
        return 32.0 / osc(band, control()) * 1e9;
    endfunction

    // div32: first edge one fb period after release
    initial begin
        real next;
        forever begin
            fb = 1'b0;
            wait (!div_rst && en_vco && !dead);
            next = $realtime + fb_period() + (closed() ? skew : 0.0);
            while (!div_rst && en_vco) begin
                #(next - $realtime);
                if (!div_rst && en_vco) begin
                    fb = 1'b1;
                    next = next + fb_period();
                    #((next - $realtime) / 2.0);
                    fb = 1'b0;
                end
            end
        end
    end

    always #(PERIOD / 2.0) ref_clk = ~ref_clk;

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------
    int cycle = 0, pfd_edges = 0, failures = 0;

    int bias_on = 0;

    always @(posedge ref_clk) cycle++;
    always @(posedge en_bias) bias_on = cycle;
    always @(posedge ref_pfd) pfd_edges++;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at cycle %0d: %s", cycle, what);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    task automatic write(input logic [3:0] addr, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = addr;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    task automatic read(input logic [3:0] addr, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        @(posedge ref_clk);
        #1 data = reg_rdata;
    endtask

    task automatic state_wait(input string name, input int limit);
        int start = cycle;
        while (dut.sequencer.state.name() != name && cycle - start < limit)
            @(posedge ref_clk);
        check(dut.sequencer.state.name() == name, $sformatf("state %s not reached", name));
    endtask

    task automatic start(input int lock_windows);
        #1 rst_n = 1'b0;
        cycles(4);
        #2 rst_n = 1'b1;
        cycles(3);
        write(1, 64);
        write(6, lock_windows);
    endtask

    // ------------------------------------------------------------------------
    // Expected codes
    // ------------------------------------------------------------------------
    function automatic int level(input int code);
        return (8 + code % 8) * (1 + code / 8);
    endfunction

    function automatic real trim_counts(input int b, input int p);
        return 8192.0 * (osc(b, tap_volts(p) + OFFSET) - osc(b, tap_volts(p) - OFFSET)) / TARGET;
    endfunction

    function automatic real trim_error(input int code, input real counts);
        real error = level(code) * counts - 2406.0;
        return error < 0 ? -error : error;
    endfunction

    task automatic check_codes();
        int  expected = $floor(position + SHARE);
        real best = 1e9;
        check(band == expected, $sformatf("band %0d, expected %0d", band, expected));
        check(lock_volts(band) > 0.64 && lock_volts(band) < 0.97,
              $sformatf("band %0d locks at %.3f V", band, lock_volts(band)));
        check(tap_volts(tap) - lock_volts(band) < 0.06 && lock_volts(band) - tap_volts(tap) < 0.06,
              $sformatf("tap %0d at %.3f V against lock at %.3f V",
                        tap, tap_volts(tap), lock_volts(band)));
        for (int code = 0; code < 16; code++)
            if (trim_error(code, trim_counts(band, tap)) < best)
                best = trim_error(code, trim_counts(band, tap));
        check(trim_error(trim, trim_counts(band, tap)) <= best + level(trim),
              $sformatf("trim %0d, level x counts %.0f against 2406",
                        trim, level(trim) * trim_counts(band, tap)));
    endtask

    // calibration from its start to the end of pump trim
    task automatic calibrate();
        state_wait("CLOSE_FORCE", 200000);
        check(cal_valid && !cal_fail, "calibration did not end valid");
        check_codes();
    endtask

    // loop closure and lock, with the sequence checked edge by edge
    task automatic close_and_lock(input int lock_windows);
        int released, locked;
        check(force_tap && !offp && !offn && div_rst && !en_pfd && !en_cp,
              "force not on the final tap alone before release");
        fork
            @(negedge force_tap);
            cycles(1000);
        join_any
        check(!force_tap, "force not released");
        check(en_cp && !en_pfd && div_rst, "pump not enabled as force is released");
        released = cycle;
        fork
            @(negedge div_rst);
            cycles(70000);
        join_any
        check(en_pfd && !div_rst, "detector not enabled on the divider's release");
        check(cycle - released == 96, $sformatf("pump wait %0d cycles", cycle - released));
        released = cycle;
        fork
            @(posedge lock);
            cycles(2048 * (lock_windows + 2));
        join_any
        locked = cycle;
        check(lock && !loss, "no lock reported");
        check(locked - released == FIRST + 2048 * lock_windows,
              $sformatf("lock after %0d cycles", locked - released));
    endtask

    // ------------------------------------------------------------------------
    // Standby and wake
    // ------------------------------------------------------------------------
    task automatic sleep(input int length);
        int edges;
        #3.3 standby = 1'b1;
        cycles(8);
        check(!en_pfd && !en_cp && !en_buf && div_rst && !en_vco && !en_bias && hold && !force_tap,
              "outputs not parked in standby");
        edges = pfd_edges;
        cycles(length);
        check(pfd_edges == edges, "reference to the detector not stopped in standby");
        #4.1 standby = 1'b0;
    endtask

    task automatic wake_valid();
        int woken, released;
        @(posedge en_vco);
        woken = cycle;
        check(en_bias && en_buf && en_cp && hold && div_rst && !en_pfd,
              "wake does not start with pump on and hold on");
        @(negedge div_rst);
        released = cycle;
        check(en_pfd && hold, "detector not enabled on the divider's release under hold");
        check(released - woken == 96, $sformatf("wake pump wait %0d cycles", released - woken));
        @(negedge hold);
        check(cycle - released == 1, "hold not released after the detector");
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    string       name, at;
    int          mask;
    logic [15:0] value;
    logic [11:0] codes, reference;
    int          when;
    bit          valid;

    initial begin
        if (!$value$plusargs("case=%s", name))
            name = "startup";
        void'($value$plusargs("position=%f", position));
        if (!$value$plusargs("codes=%h", reference))
            reference = '0;

        if (name == "startup") begin
            start(4);
            check(bias_on > 0 && bias_on < 10, $sformatf("bias enabled at cycle %0d", bias_on));
            check(!en_vco && div_rst && !force_tap, "oscillator on before the vvar wait");
            @(posedge en_vco);
            check(cycle - bias_on == 64, $sformatf("vvar wait %0d cycles", cycle - bias_on));
            check(en_buf && force_tap && tap == 7 && !offp && !offn && div_rst,
                  "oscillator not started on the forced centre tap");
            when = cycle;
            @(negedge div_rst);
            check(cycle - when == SETTLE, $sformatf("divider released after %0d cycles", cycle - when));
            calibrate();
            close_and_lock(4);
        end else if (name == "search") begin
            start(4);
            calibrate();
            $display("codes = %h", {tap, trim, band});
        end else if (name == "lock") begin
            start(4);
            calibrate();
            close_and_lock(4);

            // fb phase swept from 1 ns late to 1 ns early across the
            // sampling edge over eight windows
            drift = -2.0 / (8 * 2048 * PERIOD);
            cycles(8 * 2048);
            check(lock && !loss, "lock lost while the fb phase crossed the reference edge");
            drift = 0.0;

            // 2 counts a window is 3.1 MHz of oscillator frequency
            jump = 2.2 / 2048;
            cycles(2 * 2048 + 10);
            check(!lock && loss, "no loss after a 3.4 MHz jump");
        end else if (name == "lock_edge") begin
            // a jump just under one count a window must keep lock
            start(4);
            calibrate();
            close_and_lock(4);
            jump = 0.8 / 2048;
            cycles(6 * 2048);
            check(lock && !loss, "lock lost at 1.25 MHz of error");
        end else if (name == "fail") begin
            start(4);
            state_wait("FAILED", 200000);
            check(cal_fail && !cal_valid, "calibration outside every band did not fail");
            codes = {tap, trim, band};
            cycles(20000);
            check({tap, trim, band} == codes && cal_fail && !cal_valid && !lock,
                  "codes or flags moved after the failure");
            check(force_tap && div_rst && !en_pfd && !en_cp, "loop closed after the failure");
        end else if (name == "dead") begin
            // no fb at all: every count is zero
            dead = 1'b1;
            start(4);
            state_wait("FAILED", 200000);
            check(cal_fail && !cal_valid, "calibration without fb did not fail");
        end else if (name == "standby") begin
            if (!$value$plusargs("at=%s", at))
                at = "TRACK";
            if (!$value$plusargs("mask=%d", mask))
                mask = 0;
            start(4);
            state_wait(at, 200000);
            while (mask != 0 && dut.sequencer.mask != 4'(mask))
                @(posedge ref_clk);
            cycles(at == "TRACK" ? 5 * 2048 : at == "BIAS_WAIT" ? 20 : at == "CLOSE_PUMP" ? 50 :
                   at == "CLOSE_FORCE" || at == "OSC_START" ? 100 : 300);
            check(at != "TRACK" || lock, "not locked before standby");
            check(dut.sequencer.state.name() == at, $sformatf("standby in %s", dut.sequencer.state.name()));
            valid = cal_valid;
            codes = {tap, trim, band};
            sleep(500);
            check(tap == codes[11:8], "hold not on the kept tap");
            if (valid) begin
                wake_valid();
                check({tap, trim, band} == codes, "codes changed over standby");
                fork
                    @(posedge lock);
                    cycles(2048 * 6);
                join_any
                check(lock, "no lock after wake");
            end else begin
                @(posedge en_bias);
                check(!en_vco && !cal_valid, "wake with cal_valid clear does not rerun start-up");
                calibrate();
                check({tap, trim, band} == reference,
                      $sformatf("codes %h after wake against %h uninterrupted",
                                {tap, trim, band}, reference));
                close_and_lock(4);
            end
        end else if (name == "registers") begin
            // defaults, then every register written and read back
            start(16);
            for (int a = 0; a < 16; a++) begin
                read(4'(a), value);
                case (a)
                    0: check(value == 0, "control default");
                    1: check(value == 64, "vvar_wait written after reset");
                    2: check(value == 96, "pump_wait default");
                    3: check(value == 2048, "search_window default");
                    4: check(value == 8192, "trim_window default");
                    5: check(value == 2406, "trim_target default");
                    6: check(value == 16, "lock_windows written after reset");
                    7: check(value == 0, "codes default");
                    8: check(value == {tap, trim, band, loss, lock, cal_fail, cal_valid}, "status");
                    default: check(value == 0, $sformatf("address %0d reads %h", a, value));
                endcase
            end
            for (int a = 1; a < 8; a++) begin
                write(4'(a), 16'h1234 + 16'(a));
                read(4'(a), value);
                check(value == (a == 7 ? 16'h0234 + 16'(a) : 16'h1234 + 16'(a)),
                      $sformatf("address %0d reads back %h", a, value));
            end
            read(8, value);
            write(8, 16'hffff);
            read(8, codes);
            check(codes == value[11:0], "status took a write");

            // override with valid_set closes the loop as a calibration would
            start(4);
            cycles(20);
            write(7, 16'h0_6_a_5);
            write(0, 1);
            cycles(2);
            check(band == 5 && trim == 10 && tap == 6 && !cal_valid, "override codes not on the outputs");
            read(0, value);
            check(value == 1, "control reads back override alone");
            write(7, 16'h0858);
            write(0, 3);
            cycles(2);
            check(cal_valid && !cal_fail && force_tap && div_rst && band == 8 && trim == 5 && tap == 8,
                  "valid_set does not take the codes and close the loop");
            read(0, value);
            check(value == 1, "valid_set reads back as 0");
            close_and_lock(4);
            write(0, 0);
            check(band == 8 && trim == 5 && tap == 8, "codes lost when override is cleared");

            // recal clears cal_valid and reruns from the vvar wait
            write(0, 4);
            cycles(2);
            check(!cal_valid && !lock && en_bias && !en_vco && div_rst, "recal does not restart");
            read(0, value);
            check(value == 0, "recal reads back as 0");
            calibrate();
        end else
            check(0, $sformatf("unknown case %s", name));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
