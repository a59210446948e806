// ----------------------------------------------------------------------------
// etalon_ofscal.sv  Offset trim search of one latch
// ----------------------------------------------------------------------------

module etalon_ofscal #(
    parameter int SAMPLES   = 128,      // majority window, a multiple of 8
    parameter int WAIT      = 8,        // cycles from a code change to its samples
    parameter int ONE_SIDED = 112       // count that still reads one-sided
) (
    input  logic              wck,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              start,
    input  logic [7:0]        sample,

    output logic signed [5:0] code,
    output logic              done,
    output logic              fail
);

    localparam int CYCLES = SAMPLES / 8;
    localparam int HALF   = SAMPLES / 2;
    localparam int LAG    = 2;          // cycles from sample to the counters

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} phase_t;

    phase_t      phase;
    logic [7:0]  wait_count;
    logic [7:0]  cycle_count;
    logic [8:0]  last_ones;
    logic        first;
    logic        down;
    logic        returning;
    logic signed [5:0] turn;

    // ---- Sample count ----------------------------------------------------------

    // Half words are counted in one register stage and added in the next.
    logic [2:0] half_low, half_high;
    logic [3:0] sample_ones;

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            half_low    <= '0;
            half_high   <= '0;
            sample_ones <= '0;
        end else begin
            half_low    <= 3'(sample[0]) + 3'(sample[1]) + 3'(sample[2]) + 3'(sample[3]);
            half_high   <= 3'(sample[4]) + 3'(sample[5]) + 3'(sample[6]) + 3'(sample[7]);
            sample_ones <= 4'(half_low) + 4'(half_high);
        end
    end

    // ---- Window counters -------------------------------------------------------

    // Both counters keep their low three bits apart and pass the carry up a
    // cycle later. pair starts from last_ones, so on the way back it holds the
    // sum of the turning window and the current one.
    logic [5:0] ones_high;
    logic [6:0] pair_high;
    logic [2:0] ones_low, pair_low;
    logic       ones_carry, pair_carry;

    wire        counting = (phase == COUNT);
    wire [3:0]  ones_sum = 4'(ones_low) + sample_ones;
    wire [3:0]  pair_sum = 4'(pair_low) + sample_ones;
    wire        begin_count = (phase == SETTLE) && (wait_count == 8'(WAIT + LAG - 1));

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            ones_high  <= '0;
            ones_low   <= '0;
            ones_carry <= 1'b0;
            pair_high  <= '0;
            pair_low   <= '0;
            pair_carry <= 1'b0;
        end else if (begin_count) begin
            ones_high  <= '0;
            ones_low   <= '0;
            ones_carry <= 1'b0;
            pair_high  <= 7'(last_ones[8:3]);
            pair_low   <= last_ones[2:0];
            pair_carry <= 1'b0;
        end else begin
            ones_high  <= ones_high + 6'(ones_carry);
            ones_low   <= counting ? ones_sum[2:0] : ones_low;
            ones_carry <= counting && ones_sum[3];
            pair_high  <= pair_high + 7'(pair_carry);
            pair_low   <= counting ? pair_sum[2:0] : pair_low;
            pair_carry <= counting && pair_sum[3];
        end
    end

    // ---- Decision --------------------------------------------------------------

    // DECIDE takes three cycles: the last carries settle, the compares are
    // registered, and the search acts on them.
    wire [8:0] total = {ones_high[5:0], ones_low};
    wire [9:0] pair  = {pair_high, pair_low};

    // The turning window and the one that came back lie on opposite sides of
    // HALF, so comparing their distances from an even split reduces to their
    // sum against SAMPLES.
    logic [1:0] decide_step;
    logic       high, toward_turn, lopsided;
    wire        at_end    = down ? (code == -6'sd31) : (code == 6'sd31);
    wire        back_end  = down ? (code == 6'sd31)  : (code == -6'sd31);

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            high        <= 1'b0;
            toward_turn <= 1'b0;
            lopsided    <= 1'b0;
        end else begin
            high        <= total > 9'(HALF);
            toward_turn <= down ? (pair > 10'(SAMPLES)) : (pair < 10'(SAMPLES));
            lopsided    <= down ? (total >= 9'(ONE_SIDED)) : (total <= 9'(SAMPLES - ONE_SIDED));
        end
    end

    // Midpoint of the turning code and the code that came back. An odd span
    // leaves two middle codes, and the one on the side of the nearer window
    // is taken, the later one on a tie.
    wire signed [6:0] span_sum  = 7'(turn) + 7'(code);
    wire signed [6:0] lower_mid = span_sum >>> 1;
    wire              step_up   = span_sum[0] & (toward_turn ^ down);
    wire signed [5:0] middle    = 6'(lower_mid + 7'(step_up));

    // ---- Search ----------------------------------------------------------------

    // The trim sign bit at 0 raises the summing node, so a latch reading mostly
    // ones is walked towards negative codes. L1 kickback gives each latch a
    // hysteresis band wider than one code, so the walk turns at the first
    // crossing and comes back until the decision returns, and the code ends
    // in the middle of the band.
    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            code        <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            wait_count  <= '0;
            cycle_count <= '0;
            last_ones   <= '0;
            first       <= 1'b1;
            down        <= 1'b0;
            returning   <= 1'b0;
            turn        <= '0;
            decide_step <= '0;
        end else if (clear) begin
            phase <= IDLE;
            code  <= '0;
            done  <= 1'b0;
            fail  <= 1'b0;
        end else if (start) begin
            phase      <= SETTLE;
            code       <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
            first      <= 1'b1;
            returning  <= 1'b0;
            wait_count <= '0;
        end else begin
            case (phase)
                // The wait runs LAG cycles over WAIT, so the first sample
                // counted still left the latch WAIT cycles after the change.
                SETTLE: begin
                    wait_count <= wait_count + 8'd1;
                    if (begin_count) begin
                        phase       <= COUNT;
                        cycle_count <= '0;
                    end
                end

                COUNT: begin
                    cycle_count <= cycle_count + 8'd1;
                    if (cycle_count == 8'(CYCLES - 1)) begin
                        phase       <= DECIDE;
                        decide_step <= '0;
                    end
                end

                DECIDE: begin
                    decide_step <= decide_step + 2'd1;
                    if (decide_step == 2'd2) begin
                        wait_count <= '0;
                        first      <= 1'b0;

                        if (first) begin
                            down  <= high;
                            code  <= high ? -6'sd1 : 6'sd1;
                            phase <= SETTLE;
                        end else if (!returning) begin
                            if (high != down) begin
                                last_ones <= total;
                                turn      <= code;
                                returning <= 1'b1;
                                code      <= down ? code + 6'sd1 : code - 6'sd1;
                                phase     <= SETTLE;
                            end else if (at_end) begin
                                fail  <= lopsided;
                                phase <= IDLE;
                                done  <= 1'b1;
                            end else begin
                                code  <= down ? code - 6'sd1 : code + 6'sd1;
                                phase <= SETTLE;
                            end
                        end else if (high == down) begin
                            code  <= middle;
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else if (back_end) begin
                            // the range ran out before the decision came back
                            code  <= middle;
                            fail  <= 1'b1;
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            code  <= down ? code + 6'sd1 : code - 6'sd1;
                            phase <= SETTLE;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
