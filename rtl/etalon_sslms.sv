// ----------------------------------------------------------------------------
// etalon_sslms.sv  Sign-sign LMS of taps 1 to 3 and error level
// ----------------------------------------------------------------------------

module etalon_sslms #(
    parameter int LEVEL_UPDATES = 64,
    parameter int ADAPT_UPDATES = 1024,
    parameter int AVERAGE       = 256,  // last updates averaged, a power of 2
    parameter int BLOCK         = 128,  // qualifying samples behind one update, a multiple of 8
    parameter int WAIT          = 8     // cycles from a code change to its samples
) (
    input  logic              wck,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              level_start,
    input  logic              adapt_start,
    input  logic [15:0]       d,
    input  logic [7:0]        e,

    output logic [4:0]        tap1,
    output logic signed [4:0] tap2,
    output logic signed [4:0] tap3,
    output logic [4:0]        lvl,
    output logic [15:0]       updates,
    output logic              done
);

    typedef enum logic [2:0] {IDLE, SETTLE, COLLECT, DECIDE, APPLY, MEAN} phase_t;

    // count order: qualified samples, then agreements of taps 1, 2, 3 and level
    localparam int COUNTS  = 5;
    localparam int FULL_HI = BLOCK / 8;
    localparam int LAG     = 2;     // cycles from d to the block counters

    phase_t      phase;
    logic        begin_level, begin_adapt;
    logic        taps_on;
    logic [15:0] target;
    logic [7:0]  wait_count;
    logic [2:0]  previous;          // d[15:13] of the last word

    // ---- Per-word agreements ---------------------------------------------------

    // Bit n = 2k comes from E, and X's e[k] is its error against the level.
    // The word before supplies bits n-1 to n-3 of the first pairs.
    wire [18:0] history = {d, previous};

    // Tap k subtracts w_k * s[n-k] from y, and descent on (y - level)^2 then
    // steps w_k by sign(e) * s[n-k] and the level by sign(e). A block's vote
    // is the agreements counted twice less the qualified samples.
    logic [7:0] qualified, agree1, agree2, agree3, agree_level;
    always_comb begin
        qualified   = '0;
        agree1      = '0;
        agree2      = '0;
        agree3      = '0;
        agree_level = '0;
        for (int k = 0; k < 8; k++) begin
            if (history[2 * k + 3]) begin
                qualified[k]   = 1'b1;
                agree1[k]      = (e[k] == history[2 * k + 2]);
                agree2[k]      = (e[k] == history[2 * k + 1]);
                agree3[k]      = (e[k] == history[2 * k]);
                agree_level[k] = e[k];
            end
        end
    end

    // ---- Count pipeline --------------------------------------------------------

    // Half words are counted in one register stage and added in the next, so
    // a word reaches the block counters two cycles after d.
    function automatic logic [2:0] ones4(input logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    logic [7:0] flags [COUNTS];
    assign flags[0] = qualified;
    assign flags[1] = agree1;
    assign flags[2] = agree2;
    assign flags[3] = agree3;
    assign flags[4] = agree_level;

    logic [2:0] half_low [COUNTS];
    logic [2:0] half_high [COUNTS];
    logic [3:0] word_count [COUNTS];

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            for (int i = 0; i < COUNTS; i++) begin
                half_low[i]   <= '0;
                half_high[i]  <= '0;
                word_count[i] <= '0;
            end
        end else begin
            previous <= d[15:13];
            for (int i = 0; i < COUNTS; i++) begin
                half_low[i]   <= ones4(flags[i][3:0]);
                half_high[i]  <= ones4(flags[i][7:4]);
                word_count[i] <= 4'(half_low[i]) + 4'(half_high[i]);
            end
        end
    end

    // ---- Block counters --------------------------------------------------------

    // Each counter keeps its low three bits apart from the rest and passes the
    // carry up a cycle later, so no cycle holds a carry chain longer than four
    // bits. A counter is exact one cycle after its last addition.
    logic [5:0] count_high [COUNTS];
    logic [2:0] count_low [COUNTS];
    logic       count_carry [COUNTS];
    logic [3:0] count_sum [COUNTS];

    always_comb begin
        for (int i = 0; i < COUNTS; i++) count_sum[i] = 4'(count_low[i]) + word_count[i];
    end

    wire full = (count_high[0] >= 6'(FULL_HI))
             || (count_carry[0] && count_high[0] == 6'(FULL_HI - 1));

    wire collect = (phase == COLLECT) && !full;
    wire restart = clear || begin_level || begin_adapt || (phase == APPLY);

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < COUNTS; i++) begin
                count_high[i]  <= '0;
                count_low[i]   <= '0;
                count_carry[i] <= 1'b0;
            end
        end else begin
            for (int i = 0; i < COUNTS; i++) begin
                if (restart) begin
                    count_high[i]  <= '0;
                    count_low[i]   <= '0;
                    count_carry[i] <= 1'b0;
                end else begin
                    count_high[i]  <= count_high[i] + 6'(count_carry[i]);
                    count_low[i]   <= collect ? count_sum[i][2:0] : count_low[i];
                    count_carry[i] <= collect && count_sum[i][3];
                end
            end
        end
    end

    // ---- Directions ------------------------------------------------------------

    // A block holds BLOCK + x qualified samples (x from 0 to 7), so twice the
    // agreements against that total is a compare of the agreements with
    // BLOCK / 2 + x / 2.
    wire [8:0] total_qualified = {count_high[0][5:0], count_low[0]};
    wire [2:0] excess          = total_qualified[2:0];
    wire [8:0] middle          = 9'(BLOCK / 2) + 9'(excess[2:1]);

    function automatic logic signed [1:0] direction(input logic [8:0] agreements,
                                                    input logic [8:0] centre,
                                                    input logic       odd);
        if (agreements > centre)               return 2'sd1;
        else if (agreements == centre && !odd) return 2'sd0;
        else                                   return -2'sd1;
    endfunction

    logic signed [1:0] step1, step2, step3, step_level;

    // ---- Steps -----------------------------------------------------------------

    function automatic logic [4:0] step_unsigned(input logic [4:0] value,
                                                 input logic signed [1:0] step);
        if (step > 0 && value != 5'd31)     return value + 5'd1;
        else if (step < 0 && value != 5'd0) return value - 5'd1;
        else                                return value;
    endfunction

    function automatic logic signed [4:0] step_signed(input logic signed [4:0] value,
                                                      input logic signed [1:0] step);
        if (step > 0 && value != 5'sd15)       return value + 5'sd1;
        else if (step < 0 && value != -5'sd15) return value - 5'sd1;
        else                                   return value;
    endfunction

    // ---- Final mean ------------------------------------------------------------

    // Sign-sign LMS dithers a code or more about its optimum, so adaptation
    // ends on the rounded mean of the codes over its last AVERAGE updates.
    // Tallies are kept in carry-save form, one full adder deep an update. The
    // last update passes the carries on for 16 cycles, after which no carry is
    // left in 16 bits. They start at HALF, so the mean is a plain shift.
    localparam int                 SHIFT = $clog2(AVERAGE);
    localparam logic signed [15:0] HALF  = 16'(AVERAGE / 2);

    logic [15:0] tally_sum [4];
    logic [15:0] tally_carry [4];
    logic        averaging;
    logic        last;

    logic [15:0] codes [4];
    assign codes[0] = 16'(tap1);
    assign codes[1] = 16'(tap2);
    assign codes[2] = 16'(tap3);
    assign codes[3] = 16'(lvl);

    // ---- Update ----------------------------------------------------------------

    // The averaging and last flags are registered a cycle before use. Updates
    // are WAIT cycles apart, so their inputs do not move in between.
    // A start clears done at once, but reloads the tallies and counters a cycle
    // later from a register, because they load many flip-flops.
    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            begin_level <= 1'b0;
            begin_adapt <= 1'b0;
            averaging   <= 1'b0;
            last        <= 1'b0;
        end else begin
            begin_level <= level_start && !clear;
            begin_adapt <= adapt_start && !clear;
            averaging   <= taps_on && (updates >= target - 16'(AVERAGE));
            last        <= (updates + 16'd1 == target);
        end
    end

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            taps_on    <= 1'b0;
            target     <= '0;
            wait_count <= '0;
            step1      <= '0;
            step2      <= '0;
            step3      <= '0;
            step_level <= '0;
            for (int i = 0; i < 4; i++) begin
                tally_sum[i]   <= '0;
                tally_carry[i] <= '0;
            end
            tap1       <= '0;
            tap2       <= '0;
            tap3       <= '0;
            lvl        <= '0;
            updates    <= '0;
            done       <= 1'b0;
        end else if (clear) begin
            phase      <= IDLE;
            taps_on    <= 1'b0;
            wait_count <= '0;
            tap1       <= '0;
            tap2       <= '0;
            tap3       <= '0;
            lvl        <= '0;
            updates    <= '0;
            done       <= 1'b0;
        end else if (level_start || adapt_start) begin
            phase <= IDLE;
            done  <= 1'b0;
        end else if (begin_level || begin_adapt) begin
            phase      <= SETTLE;
            taps_on    <= begin_adapt;
            target     <= begin_adapt ? 16'(ADAPT_UPDATES) : 16'(LEVEL_UPDATES);
            wait_count <= 8'(WAIT + LAG);
            updates    <= '0;
            done       <= 1'b0;
            for (int i = 0; i < 4; i++) begin
                tally_sum[i]   <= HALF;
                tally_carry[i] <= '0;
            end
        end else begin
            case (phase)
                // The wait runs LAG cycles over WAIT, so the first word counted
                // still left the latches WAIT cycles after the code change.
                SETTLE: begin
                    wait_count <= wait_count - 8'd1;
                    if (wait_count == 8'd1) phase <= COLLECT;
                end

                // the cycle that sees the block full also lets the carries settle
                COLLECT: if (full) phase <= DECIDE;

                DECIDE: begin
                    step1      <= direction({count_high[1], count_low[1]}, middle, excess[0]);
                    step2      <= direction({count_high[2], count_low[2]}, middle, excess[0]);
                    step3      <= direction({count_high[3], count_low[3]}, middle, excess[0]);
                    step_level <= direction({count_high[4], count_low[4]}, middle, excess[0]);
                    if (averaging && last) begin
                        for (int i = 0; i < 4; i++) begin
                            tally_sum[i]   <= tally_sum[i] ^ tally_carry[i] ^ codes[i];
                            tally_carry[i] <= ((tally_sum[i] & tally_carry[i]) | (tally_sum[i] & codes[i])
                                             | (tally_carry[i] & codes[i])) << 1;
                        end
                        wait_count <= 8'd16;
                        phase      <= MEAN;
                    end else begin
                        phase <= APPLY;
                    end
                end

                APPLY: begin
                    lvl <= step_unsigned(lvl, step_level);
                    if (taps_on) begin
                        tap1 <= step_unsigned(tap1, step1);
                        tap2 <= step_signed(tap2, step2);
                        tap3 <= step_signed(tap3, step3);
                    end
                    if (averaging) begin
                        for (int i = 0; i < 4; i++) begin
                            tally_sum[i]   <= tally_sum[i] ^ tally_carry[i] ^ codes[i];
                            tally_carry[i] <= ((tally_sum[i] & tally_carry[i]) | (tally_sum[i] & codes[i])
                                             | (tally_carry[i] & codes[i])) << 1;
                        end
                    end
                    updates    <= updates + 16'd1;
                    wait_count <= 8'(WAIT + LAG);
                    if (last) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        phase <= SETTLE;
                    end
                end

                // the last update adds its own codes, then ripples the tallies out
                MEAN: begin
                    wait_count <= wait_count - 8'd1;
                    if (wait_count == 8'd0) begin
                        tap1    <= 5'(tally_sum[0] >> SHIFT);
                        tap2    <= 5'($signed(tally_sum[1]) >>> SHIFT);
                        tap3    <= 5'($signed(tally_sum[2]) >>> SHIFT);
                        lvl     <= 5'(tally_sum[3] >> SHIFT);
                        updates <= updates + 16'd1;
                        done    <= 1'b1;
                        phase   <= IDLE;
                    end else begin
                        for (int i = 0; i < 4; i++) begin
                            tally_sum[i]   <= tally_sum[i] ^ tally_carry[i];
                            tally_carry[i] <= (tally_sum[i] & tally_carry[i]) << 1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
