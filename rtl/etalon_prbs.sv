// ----------------------------------------------------------------------------
// etalon_prbs.sv  PRBS7 and PRBS15 checker with free-running reference
// ----------------------------------------------------------------------------

module etalon_prbs #(
    parameter int VERIFY_WORDS = 4
) (
    input  logic        wck,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        pattern,        // 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS15 (x^15 + x^14 + 1)
    input  logic        clear,
    input  logic [15:0] d,

    output logic        locked,
    output logic [15:0] errors
);

    typedef enum logic [1:0] {HUNT, VERIFY, LOCKED} phase_t;

    phase_t      phase;
    logic [15:0] expected7, expected15;     // reference of the word now in d
    logic [2:0]  clean_words;

    // ---- Reference for the next word -------------------------------------------

    // Bit 0 of the word is the earliest and follows start[14].
    function automatic logic [15:0] extend(input logic [14:0] start, input logic long);
        logic [30:0] bits;
        bits = {16'b0, start};
        for (int i = 0; i < 16; i++) begin
            if (long) bits[15 + i] = bits[i] ^ bits[i + 1];
            else      bits[15 + i] = bits[i + 8] ^ bits[i + 9];
        end
        return bits[30:15];
    endfunction

    // Both references are extended a word ahead, so that the pattern bit only
    // selects between two registers.
    wire [15:0] expected = pattern ? expected15 : expected7;

    // The hunt loads only a state whose bits in use are not all zero, because
    // a zero seed satisfies both polynomials.
    wire [14:0] seed      = d[15:1];
    wire        seed_live = pattern ? (seed != 15'd0) : (seed[14:8] != 7'd0);

    wire load    = enable && (phase == HUNT) && seed_live;
    wire advance = enable && (phase == VERIFY || phase == LOCKED);

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            expected7  <= '0;
            expected15 <= '0;
        end else if (load) begin
            expected7  <= extend(seed, 1'b0);
            expected15 <= extend(seed, 1'b1);
        end else if (advance) begin
            expected7  <= extend(expected[15:1], 1'b0);
            expected15 <= extend(expected[15:1], 1'b1);
        end
    end

    // ---- Error count -----------------------------------------------------------

    wire [15:0] mismatch = d ^ expected;
    wire        lock_now = enable && (phase == VERIFY) && (mismatch == 16'd0)
                        && (clean_words == 3'(VERIFY_WORDS - 1));

    // Mismatches are counted over three register stages. A clear or a lost
    // enable empties the stages.
    logic [15:0] mismatch_q;
    logic [3:0]  low_errors, high_errors;
    logic [4:0]  word_errors;
    logic [2:0]  counted;           // stage holds a word of the locked phase
    wire         flush = !enable || clear;

    function automatic logic [3:0] ones8(input logic [7:0] bits);
        ones8 = '0;
        for (int i = 0; i < 8; i++) ones8 = ones8 + 4'(bits[i]);
    endfunction

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            mismatch_q  <= '0;
            low_errors  <= '0;
            high_errors <= '0;
            word_errors <= '0;
            counted     <= '0;
        end else begin
            mismatch_q  <= mismatch;
            low_errors  <= ones8(mismatch_q[7:0]);
            high_errors <= ones8(mismatch_q[15:8]);
            word_errors <= 5'(low_errors) + 5'(high_errors);
            counted     <= flush ? 3'b000 : {counted[1:0], phase == LOCKED};
        end
    end

    // The count keeps its low four bits apart and passes the carry up a cycle
    // later. errors is copied out with any pending carry added, so a read
    // never sees a half-updated count. A clear or a lock restarts the count a
    // cycle late, still ahead of the first word that the stages pass on.

    logic [11:0] count_high;
    logic [3:0]  count_low;
    logic        count_carry;
    logic        saturated;
    logic        restart_count;

    wire [4:0]  count_sum  = 5'(count_low) + 5'(word_errors[3:0]);
    wire [11:0] high_next  = count_high + 12'(count_carry);
    wire       add       = counted[2];

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) restart_count <= 1'b0;
        else        restart_count <= flush || lock_now;
    end

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            count_high  <= '0;
            count_low   <= '0;
            count_carry <= 1'b0;
            saturated   <= 1'b0;
            errors      <= '0;
        end else if (restart_count) begin
            count_high  <= '0;
            count_low   <= '0;
            count_carry <= 1'b0;
            saturated   <= 1'b0;
            errors      <= '0;
        end else begin
            // word_errors[4] is set only for 16 errors, when its low bits are 0
            count_low   <= add ? count_sum[3:0] : count_low;
            count_carry <= add && (count_sum[4] || word_errors[4]);
            if (count_carry && count_high == 12'hfff)
                saturated <= 1'b1;
            else
                count_high <= high_next;

            if (saturated || (count_carry && count_high == 12'hfff))
                errors <= 16'hffff;
            else
                errors <= {high_next, count_low};
        end
    end

    // ---- Lock ------------------------------------------------------------------

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= HUNT;
            clean_words <= '0;
        end else if (!enable) begin
            phase       <= HUNT;
            clean_words <= '0;
        end else begin
            case (phase)
                HUNT: begin
                    if (seed_live) begin
                        phase       <= VERIFY;
                        clean_words <= '0;
                    end
                end

                VERIFY: begin
                    if (mismatch != 16'd0) begin
                        phase <= HUNT;
                    end else if (lock_now) begin
                        phase <= LOCKED;
                    end else begin
                        clean_words <= clean_words + 3'd1;
                    end
                end

                LOCKED: ;

                default: phase <= HUNT;
            endcase
        end
    end

    assign locked = (phase == LOCKED);

endmodule
