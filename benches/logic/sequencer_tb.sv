`timescale 1us/1ns

module sequencer_tb;

    localparam int INTERVAL = 64;
    localparam int PERIOD = 2048;
    localparam int FIRST_PERIOD = 256;
    localparam int PEAK_WAIT = 63;
    localparam int FIRST_WAIT = 15;
    localparam int RECENT_PEAK = 47;
    localparam int FIRST_LOOK = 2;
    localparam int SEED = 20261;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cmp = 1'b0;
    logic en = 1'b0;
    logic peak = 1'b1;
    logic open, strobe, sample1, sample2, sel, sw_teg, sw_peg;

    sequencer dut (.*);

    always #50 clk = ~clk;

    // reference model
    int position;
    int period_length;
    bit waiting;
    int waited;
    int held;
    int since_peak;
    bit conducted;
    bit [2:0] peak_seen;
    bit selected;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position = 0;
            period_length = FIRST_PERIOD;
            waiting = 0;
            waited = 0;
            held = 0;
            since_peak = 63;
            conducted = 0;
            peak_seen = 3'b111;
            selected = 1;
        end else begin
            bit rise;
            bit low;
            bit stale;
            bit unseen;
            rise = peak_seen[1] && !peak_seen[2];
            low = !peak_seen[1];
            stale = conducted && since_peak > RECENT_PEAK;
            unseen = !conducted && held < FIRST_LOOK;
            peak_seen = {peak_seen[1:0], peak};
            if (rise) since_peak = 0;
            else if (since_peak < 63) since_peak++;

            if (waiting) begin
                waited++;
                if (rise || waited == PEAK_WAIT) begin
                    waiting = 0;
                    position = 0;
                    note_interval_start(rise);
                end
                if (low) conducted = 1;
            end else if (position == period_length - 1) begin
                // The sample taken at the period-end edge is dropped, so a conduction seen only
                // there counts for neither period. The design does the same.
                period_length = PERIOD;
                waiting = conducted;
                waited = 0;
                conducted = 0;
                if (!waiting) begin
                    position = 0;
                    note_interval_start(0);
                end
            end else if (period_length == FIRST_PERIOD && position == INTERVAL - 3
                         && (low || stale || unseen) && !rise && held != FIRST_WAIT) begin
                // first interval after reset, strobe held during a conduction phase or for the
                // end of the next one
                held++;
                if (low) conducted = 1;
            end else begin
                if (period_length == FIRST_PERIOD && position == INTERVAL - 3)
                    note_first_strobe(held > 0 && conducted, rise);
                if (position == INTERVAL - 2) selected = cmp;
                position++;
                if (low) conducted = 1;
            end
        end
    end

    function automatic bit in_interval();
        return rst_n === 1'b0 || (!waiting && position < INTERVAL);
    endfunction

    // coverage
    int starts_at_once;
    int starts_on_peak;
    int starts_on_timeout;
    int first_periods;
    int sel_loads [2];
    int switch_on [2];
    bit after_reset;
    int first_at_once;
    int first_on_peak;
    int first_on_timeout;

    function automatic void note_first_strobe(bit waits, bit on_peak);
        if (!waits) first_at_once++;
        else if (on_peak) first_on_peak++;
        else first_on_timeout++;
    endfunction

    function automatic void note_interval_start(bit on_peak);
        if (after_reset) first_periods++;
        after_reset = 0;
        if (waited == 0) starts_at_once++;
        else if (on_peak) starts_on_peak++;
        else starts_on_timeout++;
    endfunction

    // checks
    int checks;
    int failures;

    task automatic check(string what, logic actual, logic expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0d us %s = %b, expected %b (position %0d, waiting %0b, waited %0d)",
                         $time, what, actual, expected, position, waiting, waited);
        end
    endtask

    task automatic check_outputs(bit first_half);
        bit is_open;
        bit is_strobe;
        bit is_sample2;
        bit is_sample1;
        is_open = in_interval();
        is_strobe = rst_n && !waiting && position == INTERVAL - 2;
        is_sample2 = rst_n && !waiting && position == INTERVAL - 1;
        is_sample1 = is_sample2 && first_half;
        check("open", open, is_open);
        check("strobe", strobe, is_strobe);
        check("sample2", sample2, is_sample2);
        check("sample1", sample1, is_sample1);
        check("sel", sel, selected);
        check("sw_teg", sw_teg, en && !is_open && !is_sample1 && selected);
        check("sw_peg", sw_peg, en && !is_open && !is_sample1 && !selected);
        if (is_sample2 && first_half) sel_loads[selected]++;
        if (en && !is_open && !is_sample1) switch_on[selected]++;
    endtask

    // sample just after each edge, and just before the next
    initial forever begin
        @(posedge clk);
        #1 check_outputs(1);
        #48 check_outputs(1);
        @(negedge clk);
        #1 check_outputs(0);
        #48 check_outputs(0);
    end

    // stimulus
    typedef enum {NO_PEG, PEG, PEG_STUCK_LOW, PEG_ONCE, PEG_NOISE, PEG_80HZ} peg_mode_t;
    peg_mode_t peg_mode = NO_PEG;
    int peg_timer;
    int peg_phase;
    int seed = SEED;

    function automatic int pick(int low, int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    always @(posedge clk) begin
        #30;
        cmp = pick(0, 1);
        if (pick(0, 7) == 0) en = pick(0, 1);
        case (peg_mode)
            NO_PEG: peak = 1;
            PEG_STUCK_LOW: peak = 0;
            PEG_NOISE: peak = pick(0, 3) != 0;
            PEG_ONCE: begin
                peg_timer++;
                peak = !(peg_timer > 100 && peg_timer <= 110);
            end
            PEG_80HZ: begin
                // 80 Hz: a conduction phase of two cycles every 62.5 cycles
                int position;
                position = (peg_timer + peg_phase) % 125;
                peak = !(position < 2 || (position >= 62 && position < 64));
                peg_timer++;
            end
            PEG: begin
                // rectifier conducts for a few cycles every PEG half-cycle
                if (peg_timer == 0) begin
                    peak = !peak;
                    peg_timer = peak ? pick(30, 70) : pick(3, 20);
                end else begin
                    peg_timer--;
                end
            end
        endcase
    end

    always @(negedge clk) begin
        #30;
        if (pick(0, 7) == 0) en = pick(0, 1);
    end

    // first strobe after reset, against the release and against the last end of a conduction
    localparam int FIRST_STROBE_LATEST = 77;
    localparam int LEAD_LATEST = 51;
    int since_release;
    int since_end;
    bit first_strobe_seen;
    int latest_first_strobe;
    int longest_lead;

    always @(posedge peak) if (rst_n === 1'b1) since_end = 0;

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            since_release = 0;
            since_end = -1;
            first_strobe_seen = 0;
        end else begin
            since_release++;
            if (since_end >= 0) since_end++;
            #1;
            if (strobe === 1'b1 && !first_strobe_seen) begin
                first_strobe_seen = 1;
                latest_first_strobe = since_release > latest_first_strobe ? since_release
                                                                          : latest_first_strobe;
                check_bound("first strobe after reset", since_release, FIRST_STROBE_LATEST);
                if (peg_mode == PEG_80HZ) begin
                    longest_lead = since_end > longest_lead ? since_end : longest_lead;
                    check_bound("first strobe after a conduction end", since_end, LEAD_LATEST);
                end
            end
        end
    end

    task automatic check_bound(string what, int cycles, int latest);
        checks++;
        if (cycles < 0 || cycles > latest) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0d us %s after %0d cycles, latest %0d", $time, what, cycles, latest);
        end
    endtask

    task automatic run_cycles(int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    task automatic apply_reset(int cycles);
        #17 rst_n = 0;
        after_reset = 1;
        run_cycles(cycles);
        #23 rst_n = 1;
    endtask

    task automatic run_mode(peg_mode_t mode, int cycles);
        peg_mode = mode;
        peg_timer = 0;
        run_cycles(cycles);
    endtask

    initial begin
        apply_reset(3);
        run_mode(NO_PEG, FIRST_PERIOD + 2 * PERIOD + 100);
        run_mode(PEG, 3 * PERIOD);
        run_mode(PEG_STUCK_LOW, 2 * PERIOD);
        run_mode(PEG_ONCE, 2 * PERIOD);
        run_mode(PEG_NOISE, 2 * PERIOD);

        apply_reset(2);
        run_mode(PEG, FIRST_PERIOD + 2 * PERIOD);
        apply_reset(1);
        run_mode(NO_PEG, FIRST_PERIOD + PERIOD);
        apply_reset(2);
        run_mode(PEG_STUCK_LOW, FIRST_PERIOD + PERIOD);
        apply_reset(1);
        run_mode(PEG_ONCE, FIRST_PERIOD + PERIOD);
        apply_reset(3);
        run_mode(PEG, FIRST_PERIOD + PERIOD);

        // an 80 Hz PEG at every phase against the first interval
        for (int phase = 0; phase < 125; phase++) begin
            apply_reset(1);
            peg_phase = phase;
            run_mode(PEG_80HZ, 90);
        end

        expect_coverage("three first periods", first_periods >= 3);
        expect_coverage("intervals at once", starts_at_once >= 4);
        expect_coverage("intervals on a peak edge", starts_on_peak >= 3);
        expect_coverage("intervals after the longest wait", starts_on_timeout >= 2);
        expect_coverage("first strobes at once", first_at_once >= 2);
        expect_coverage("first strobes on a peak edge", first_on_peak >= 2);
        expect_coverage("first strobes after the longest wait", first_on_timeout >= 1);
        expect_coverage("sel loaded with 0 and 1", sel_loads[0] > 0 && sel_loads[1] > 0);
        expect_coverage("both switches on", switch_on[0] > 0 && switch_on[1] > 0);

        $display("intervals: at once %0d, on peak %0d, timed out %0d",
                 starts_at_once, starts_on_peak, starts_on_timeout);
        $display("first strobes: at once %0d, on peak %0d, timed out %0d",
                 first_at_once, first_on_peak, first_on_timeout);
        $display("first strobe at most %0d cycles after reset, 80 Hz PEG at most %0d after a conduction end",
                 latest_first_strobe, longest_lead);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic expect_coverage(string what, bit hit);
        checks++;
        if (!hit) begin
            failures++;
            $display("FAIL coverage: %s", what);
        end
    endtask

endmodule
