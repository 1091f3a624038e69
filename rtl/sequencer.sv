`timescale 1us/1ns

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    input  logic en,
    input  logic peak,
    output logic open,
    output logic strobe,
    output logic sample1,
    output logic sample2,
    output logic sel,
    output logic sw_teg,
    output logic sw_peg
);

    localparam int unsigned INTERVAL = 64;
    localparam int unsigned PERIOD = 2048;
    localparam int unsigned FIRST_PERIOD = 256;
    localparam int unsigned PEAK_WAIT = 63;

    // The first strobe may wait 15 cycles for the end of a conduction phase, which keeps the
    // first closure inside 8 ms of reset. It goes at once after an end seen up to 47 cycles
    // before, so with the PEG's half-cycle of 62.5 cycles the wait never runs out. With no
    // conduction seen since reset it looks two cycles more, because a conduction that began
    // in the last two cycles has not yet passed the synchroniser.
    localparam int unsigned FIRST_WAIT = 15;
    localparam int unsigned RECENT_PEAK = 47;
    localparam int unsigned FIRST_LOOK = 2;

    typedef enum logic [1:0] {
        OPEN_INTERVAL,
        TRACK,
        WAIT_PEAK
    } state_t;

    state_t state;
    logic [10:0] count;
    logic [5:0] wait_count;
    logic first_period;
    logic conducted;
    logic [2:0] peak_sync;
    logic [5:0] since_peak;
    logic half;

    wire peak_rise = peak_sync[1] & ~peak_sync[2];
    wire peak_stale = conducted & (since_peak > 6'(RECENT_PEAK));
    wire peak_unseen = ~conducted & (wait_count < 6'(FIRST_LOOK));
    wire first_wait = first_period & (count == 11'(INTERVAL - 3))
                      & (~peak_sync[1] | peak_stale | peak_unseen)
                      & ~peak_rise & (wait_count != 6'(FIRST_WAIT));
    wire period_end = first_period ? (count == 11'(FIRST_PERIOD - 1))
                                   : (count == 11'(PERIOD - 1));

    // peak comes straight from the rectifier, so it is synchronised first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) peak_sync <= 3'b111;
        else peak_sync <= {peak_sync[1:0], peak};
    end

    // cycles since the last end of a conduction phase, held at 63
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) since_peak <= '1;
        else if (peak_rise) since_peak <= '0;
        else if (since_peak != '1) since_peak <= since_peak + 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OPEN_INTERVAL;
            count <= '0;
            wait_count <= '0;
            first_period <= 1'b1;
            conducted <= 1'b0;
            sel <= 1'b1;
        end else begin
            if (!peak_sync[1]) conducted <= 1'b1;

            case (state)
                OPEN_INTERVAL: begin
                    // The first interval after reset starts at once, so its strobe is held
                    // while a conduction phase is under way, or until the next end of one
                    // when the last end is too old for rect to have kept its peak.
                    if (first_wait) begin
                        wait_count <= wait_count + 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                    if (count == 11'(INTERVAL - 2)) sel <= cmp;
                    if (count == 11'(INTERVAL - 1)) state <= TRACK;
                end

                TRACK: begin
                    count <= count + 1'b1;
                    if (period_end) begin
                        first_period <= 1'b0;
                        count <= '0;
                        wait_count <= '0;
                        if (conducted) begin
                            state <= WAIT_PEAK;
                        end else begin
                            state <= OPEN_INTERVAL;
                        end
                        conducted <= 1'b0;
                    end
                end

                WAIT_PEAK: begin
                    wait_count <= wait_count + 1'b1;
                    if (peak_rise || wait_count == 6'(PEAK_WAIT - 1)) state <= OPEN_INTERVAL;
                end

                default: state <= OPEN_INTERVAL;
            endcase
        end
    end

    // sample1 ends at the falling edge in the middle of count 63
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) half <= 1'b0;
        else half <= sample2;
    end

    assign open = (state == OPEN_INTERVAL);
    assign strobe = (state == OPEN_INTERVAL) & (count == 11'(INTERVAL - 2));
    assign sample2 = (state == OPEN_INTERVAL) & (count == 11'(INTERVAL - 1));
    assign sample1 = sample2 & ~half;
    assign sw_teg = en & ~open & ~sample1 & sel;
    assign sw_peg = en & ~open & ~sample1 & ~sel;

endmodule
