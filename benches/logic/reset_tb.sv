// Reset testbench of pll_ctrl that counts outputs ever unknown during or after reset.
`timescale 1ns / 1ps

module reset_tb;

    logic       ref_d = 1'b0;
    logic       rst_n;
    logic [4:0] addr;
    logic [7:0] wdata;
    logic       we;
    logic       wide;
    logic       lead;
    logic       vt_high;
    logic       vt_low;
    logic [7:0] rdata;
    logic [3:0] band;
    logic [3:0] pw;
    logic [3:0] win;
    logic [2:0] p;
    logic       s;
    logic       sync;
    logic       fll_en;
    logic       ss_en;
    logic       dz_en;
    logic       vt_hold;
    logic       pd;

    pll_ctrl dut (.*);

    // OUTPUT CHECK
    localparam int OUTPUTS = 12;

    // bit i of the check word, from pd upward
    string names [OUTPUTS] = '{"pd", "vt_hold", "dz_en", "ss_en", "fll_en", "sync", "s", "p", "win",
                               "pw", "band", "rdata"};

    logic [OUTPUTS-1:0] unknown = '0;
    int                 samples = 0;
    logic               running = 1'b0;

    function automatic logic [OUTPUTS-1:0] unknown_now();
        return {$isunknown(rdata), $isunknown(band), $isunknown(pw), $isunknown(win),
                $isunknown(p), $isunknown(s), $isunknown(sync), $isunknown(fll_en),
                $isunknown(ss_en), $isunknown(dz_en), $isunknown(vt_hold), $isunknown(pd)};
    endfunction

    task automatic check(string where);
        logic [OUTPUTS-1:0] now;
        now = unknown_now();
        samples++;
        if (now != '0) $display("unknown outputs %b at %0t ps, %s", now, $time, where);
        unknown |= now;
    endtask

    // Outputs are checked 1 ns after every edge while the reference runs.
    always @(ref_d) begin
        if (running) begin
            #1 check(ref_d ? "after a rising edge" : "after a falling edge");
        end
    end

    // INPUT PHASES
    task automatic inputs_unknown();
        {wide, lead, vt_high, vt_low} = 4'bxxxx;
        we    = 1'bx;
        wdata = 8'hxx;
    endtask

    task automatic inputs_known(int seed);
        {wide, lead, vt_high, vt_low} = 4'(seed);
        we    = 1'b0;
        wdata = 8'h00;
    endtask

    task automatic clock(int cycles);
        repeat (cycles) begin
            #5 ref_d = 1'b1;
            #5 ref_d = 1'b0;
        end
    endtask

    // Reads every address, then writes every register once, while the sequencer runs.
    task automatic exercise(int cycles);
        for (int i = 0; i < cycles; i++) begin
            addr = 5'(i);
            {wide, lead} = 2'(i / 7);
            vt_high = (i % 97) > 60;
            vt_low  = (i % 89) > 70;
            we    = (i >= 32 && i < 64);
            wdata = 8'(i * 37);
            if (we && addr == 5'h00) wdata = 8'h00;
            clock(1);
        end
        we = 1'b0;
    endtask

    initial begin
        addr = 5'h00;
        inputs_unknown();
        rst_n = 1'b1;

        // reset with the reference stopped
        #1 rst_n = 1'b0;
        #2 check("in reset before the first edge");

        // reset held while the reference runs with unknown inputs
        running = 1'b1;
        clock(5);
        inputs_known(0);
        #2 rst_n = 1'b1;
        clock(2);

        exercise(400);

        // reset between edges in mid-operation
        #2 rst_n = 1'b0;
        inputs_unknown();
        #1 check("just after reset asserted between edges");
        clock(4);
        inputs_known(3);
        rst_n = 1'b1;
        exercise(200);

        running = 1'b0;
        #2;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown[i]) $display("unknown output: %s", names[i]);
        end
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
