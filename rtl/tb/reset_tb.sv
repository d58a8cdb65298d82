// ----------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of wrap_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam int BITS = 16 + 1 + 12 + 4 + 6 + 4;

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

    logic [BITS-1:0] outputs, unknown = '0;
    int              count;
    string           names[BITS];

    wrap_ctrl dut (.*);

    always #5 ref_clk = ~ref_clk;

    initial begin
        #2.7;
        forever #5 fb = ~fb;
    end

    assign outputs = {reg_rdata, ref_pfd, band, trim, tap, force_tap, offp, offn, hold,
                      en_bias, en_vco, en_buf, en_cp, en_pfd, div_rst,
                      cal_valid, cal_fail, lock, loss};

    initial begin
        for (int b = 0; b < 16; b++)
            names[BITS-1-b] = $sformatf("reg_rdata[%0d]", 15 - b);
        names[26] = "ref_pfd";
        for (int b = 0; b < 4; b++) begin
            names[22+b] = $sformatf("band[%0d]", b);
            names[18+b] = $sformatf("trim[%0d]", b);
            names[14+b] = $sformatf("tap[%0d]", b);
        end
        names[13] = "force_tap"; names[12] = "offp";   names[11] = "offn";
        names[10] = "hold";      names[9]  = "en_bias"; names[8] = "en_vco";
        names[7]  = "en_buf";    names[6]  = "en_cp";   names[5] = "en_pfd";
        names[4]  = "div_rst";   names[3]  = "cal_valid"; names[2] = "cal_fail";
        names[1]  = "lock";      names[0]  = "loss";
    end

    // every address is read, one a cycle, while the outputs are sampled eight
    // times a cycle
    task automatic sample(input int cycles);
        for (int i = 0; i < 8 * cycles; i++) begin
            #1.25;
            reg_addr = 4'(i / 8);
            for (int b = 0; b < BITS; b++)
                if (outputs[b] === 1'bx || outputs[b] === 1'bz)
                    unknown[b] = 1'b1;
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #39 sample(17);
        rst_n = 1'b1;
        #30 sample(17);

        count = 0;
        for (int b = 0; b < BITS; b++)
            if (unknown[b]) begin
                count++;
                $display("unknown %s", names[b]);
            end
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
