// ----------------------------------------------------------------------------
// etalon_sslms.sv  Sign-sign LMS of taps 1 to 3 and error level
// ----------------------------------------------------------------------------

module etalon_sslms #(
    parameter int LEVEL_UPDATES = 64,
    parameter int ADAPT_UPDATES = 1024,
    parameter int AVERAGE       = 256,  // last updates averaged, a power of 2
    parameter int BLOCK         = 128,  // qualifying samples behind one update
    parameter int WAIT          = 8     // cycles from a code change to its samples, 1 or more
) (
    input  logic              wck,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              level_start,
    input  logic              adapt_start,
    input  logic [15:0]       d,            // next word, ahead of the input word register
    input  logic [7:0]        e,

    output logic [4:0]        tap1,
    output logic signed [4:0] tap2,
    output logic signed [4:0] tap3,
    output logic [4:0]        lvl,
    output logic [15:0]       updates,
    output logic              done
);

    logic        running;
    logic        taps_on;
    logic [15:0] target;
    logic [7:0]  wait_count;
    logic [2:0]  previous;          // d[15:13] of the last word

    // Counts and sums run one word ahead: each holds its block's total with
    // the word now in the input register already added.
    logic [8:0]         qualified;
    logic signed [9:0]  sum1, sum2, sum3, sum_level;
    logic [15:0]        tally1, tally_lvl;      // HALF plus the codes of the last updates
    logic signed [15:0] tally2, tally3;
    logic [4:0]         mean1, mean_lvl;
    logic signed [4:0]  mean2, mean3;
    logic               averaging;
    logic               last;

    // ---- Per-word votes --------------------------------------------------------

    // Bit n = 2k comes from E, and X's e[k] is its error against the level.
    // The word before supplies bits n-1 to n-3 of the first pairs.
    wire [18:0] history = {d, previous};

    // Tap k subtracts w_k * s[n-k] from y, and descent on (y - level)^2 then
    // steps w_k by sign(e) * s[n-k] and the level by sign(e).
    logic [3:0]        word_qualified;
    logic signed [4:0] vote1, vote2, vote3, vote_level;
    always_comb begin
        word_qualified = '0;
        vote1          = '0;
        vote2          = '0;
        vote3          = '0;
        vote_level     = '0;
        for (int k = 0; k < 8; k++) begin
            if (history[2 * k + 3]) begin
                word_qualified = word_qualified + 4'd1;
                vote1      = vote1 + ((e[k] == history[2 * k + 2]) ? 5'sd1 : -5'sd1);
                vote2      = vote2 + ((e[k] == history[2 * k + 1]) ? 5'sd1 : -5'sd1);
                vote3      = vote3 + ((e[k] == history[2 * k])     ? 5'sd1 : -5'sd1);
                vote_level = vote_level + (e[k] ? 5'sd1 : -5'sd1);
            end
        end
    end

    // ---- Steps -----------------------------------------------------------------

    function automatic logic signed [1:0] direction(input logic signed [9:0] sum);
        if (sum > 0)      return 2'sd1;
        else if (sum < 0) return -2'sd1;
        else              return 2'sd0;
    endfunction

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

    // ---- Loop ------------------------------------------------------------------

    wire waiting     = wait_count != 8'd0;
    wire accumulate  = running && !waiting;
    wire block_end   = accumulate && (qualified >= 9'(BLOCK));
    wire start       = level_start || adapt_start;
    wire carry_on    = !clear && !start && accumulate && !block_end;

    wire [8:0]        ahead_qualified = (carry_on ? qualified : 9'd0)  + 9'(word_qualified);
    wire signed [9:0] ahead1          = (carry_on ? sum1 : 10'sd0)      + 10'(vote1);
    wire signed [9:0] ahead2          = (carry_on ? sum2 : 10'sd0)      + 10'(vote2);
    wire signed [9:0] ahead3          = (carry_on ? sum3 : 10'sd0)      + 10'(vote3);
    wire signed [9:0] ahead_level     = (carry_on ? sum_level : 10'sd0) + 10'(vote_level);

    // ---- Final mean ------------------------------------------------------------

    // Sign-sign LMS dithers a code or more about its optimum, so adaptation
    // ends on the rounded mean of the codes over its last AVERAGE updates.
    // Tallies start at HALF, so the mean is a plain shift of tally plus code.
    localparam int                 SHIFT = $clog2(AVERAGE);
    localparam logic signed [15:0] HALF  = 16'(AVERAGE / 2);

    wire [15:0]        total1    = tally1 + 16'(tap1);
    wire signed [15:0] total2    = tally2 + 16'(tap2);
    wire signed [15:0] total3    = tally3 + 16'(tap3);
    wire [15:0]        total_lvl = tally_lvl + 16'(lvl);

    // ---- Look-ahead registers --------------------------------------------------

    // The means and the averaging and last flags are taken a cycle before they
    // are used. No block ends within WAIT cycles of a code or count change, so
    // their inputs are the same in both cycles.
    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            previous  <= '0;
            qualified <= '0;
            sum1      <= '0;
            sum2      <= '0;
            sum3      <= '0;
            sum_level <= '0;
            mean1     <= '0;
            mean2     <= '0;
            mean3     <= '0;
            mean_lvl  <= '0;
            averaging <= 1'b0;
            last      <= 1'b0;
        end else begin
            previous  <= d[15:13];
            qualified <= ahead_qualified;
            sum1      <= ahead1;
            sum2      <= ahead2;
            sum3      <= ahead3;
            sum_level <= ahead_level;
            mean1     <= 5'(total1 >> SHIFT);
            mean2     <= 5'(total2 >>> SHIFT);
            mean3     <= 5'(total3 >>> SHIFT);
            mean_lvl  <= 5'(total_lvl >> SHIFT);
            averaging <= taps_on && (updates >= target - 16'(AVERAGE));
            last      <= (updates + 16'd1 == target);
        end
    end

    // ---- Update ----------------------------------------------------------------

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            taps_on    <= 1'b0;
            target     <= '0;
            wait_count <= '0;
            tally1     <= '0;
            tally2     <= '0;
            tally3     <= '0;
            tally_lvl  <= '0;
            tap1       <= '0;
            tap2       <= '0;
            tap3       <= '0;
            lvl        <= '0;
            updates    <= '0;
            done       <= 1'b0;
        end else begin
            if (clear) begin
                running    <= 1'b0;
                taps_on    <= 1'b0;
                wait_count <= '0;
                tap1       <= '0;
                tap2       <= '0;
                tap3       <= '0;
                lvl        <= '0;
                updates    <= '0;
                done       <= 1'b0;
            end else if (start) begin
                running    <= 1'b1;
                taps_on    <= adapt_start;
                target     <= adapt_start ? 16'(ADAPT_UPDATES) : 16'(LEVEL_UPDATES);
                wait_count <= 8'(WAIT);
                updates    <= '0;
                done       <= 1'b0;
                tally1     <= HALF;
                tally2     <= HALF;
                tally3     <= HALF;
                tally_lvl  <= HALF;
            end else if (running) begin
                if (waiting) begin
                    wait_count <= wait_count - 8'd1;
                end else if (block_end) begin
                    if (averaging) begin
                        tally1     <= total1;
                        tally2     <= total2;
                        tally3     <= total3;
                        tally_lvl  <= total_lvl;
                    end

                    if (averaging && last) begin
                        tap1 <= mean1;
                        tap2 <= mean2;
                        tap3 <= mean3;
                        lvl  <= mean_lvl;
                    end else begin
                        lvl <= step_unsigned(lvl, direction(sum_level));
                        if (taps_on) begin
                            tap1 <= step_unsigned(tap1, direction(sum1));
                            tap2 <= step_signed(tap2, direction(sum2));
                            tap3 <= step_signed(tap3, direction(sum3));
                        end
                    end

                    updates    <= updates + 16'd1;
                    wait_count <= 8'(WAIT);
                    if (last) begin
                        running <= 1'b0;
                        done    <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
