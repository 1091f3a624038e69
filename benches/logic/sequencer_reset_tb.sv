`timescale 1us/1ns

module sequencer_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic cmp = 1'bx;
    logic en = 1'bx;
    logic peak = 1'bx;
    logic open, strobe, sample1, sample2, sel, sw_teg, sw_peg;

    sequencer dut (.*);

    always #50 clk = ~clk;

    int points;
    int unknowns;
    int interval_ends;

    task automatic check_known(string where);
        logic [6:0] outputs;
        outputs = {open, strobe, sample1, sample2, sel, sw_teg, sw_peg};
        points++;
        for (int index = 0; index < 7; index++)
            if ($isunknown(outputs[index])) unknowns++;
        if ($isunknown(outputs)) begin
            $display("UNKNOWN %s at %0d us: {open strobe sample1 sample2 sel sw_teg sw_peg} = %b",
                     where, $time, outputs);
        end
    endtask

    // check a quarter and three quarters into each cycle
    task automatic check_cycles(string where, int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #25 check_known(where);
            #50 check_known(where);
        end
    endtask

    always @(negedge open) if (open === 1'b0) interval_ends++;

    // cmp may be unknown except in the strobe cycle, and en while the switches are held open
    always @(posedge clk) begin
        #10;
        if (rst_n === 1'b1) begin
            cmp = strobe ? 1'b1 : 1'bx;
            if (sample2 || !open) en = 1'b1;
        end
    end

    task automatic release_reset();
        @(negedge clk);
        #13 rst_n = 1'b1;
    endtask

    initial begin
        // inputs unknown through reset
        #1 rst_n = 1'b0;
        #1 check_known("reset asserted");
        check_cycles("reset, inputs unknown", 4);

        // peak must be known once the synchroniser runs
        peak = 1'b1;
        release_reset();
        #1 check_known("release");
        check_cycles("first interval, en and cmp unknown", 70);
        check_cycles("first period", 200);
        peak = 1'b0;
        check_cycles("second interval, conducting", 100);
        peak = 1'b1;
        check_cycles("peak wait", 70);

        // reset in the middle of a cycle with every input unknown
        #17 rst_n = 1'b0;
        cmp = 1'bx;
        en = 1'bx;
        peak = 1'bx;
        #1 check_known("reset asserted mid-cycle");
        check_cycles("second reset, inputs unknown", 3);

        // known inputs, released again
        cmp = 1'b0;
        en = 1'b1;
        peak = 1'b1;
        check_cycles("reset, inputs known", 2);
        release_reset();
        #1 check_known("second release");
        check_cycles("after second release", 3);

        // a conduction early in the first interval holds its strobe for the end of the next
        peak = 1'b0;
        check_cycles("first interval, conducting", 5);
        peak = 1'b1;
        check_cycles("first interval, after the conduction", 52);
        peak = 1'b0;
        check_cycles("first interval, strobe held", 5);
        peak = 1'b1;
        check_cycles("first interval, after the held strobe", 250);

        // a sequencer that never runs would pass on known outputs alone
        if (interval_ends < 3) $fatal(1, "only %0d intervals ended", interval_ends);
        $display("points = %0d", points);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
