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
    logic [14:0] history;           // reference bits, [14] the latest
    logic [2:0]  clean_words;

    // ---- Reference for this word -----------------------------------------------

    // Bit 0 of the word is the earliest and follows history[14].
    function automatic logic [15:0] extend(input logic [14:0] start, input logic long);
        logic [30:0] bits;
        bits = {16'b0, start};
        for (int i = 0; i < 16; i++) begin
            if (long) bits[15 + i] = bits[i] ^ bits[i + 1];
            else      bits[15 + i] = bits[i + 8] ^ bits[i + 9];
        end
        return bits[30:15];
    endfunction

    wire [15:0] expected = extend(history, pattern);

    // ---- Error count -----------------------------------------------------------

    wire [15:0] mismatch = d ^ expected;
    logic [4:0] word_errors;
    always_comb begin
        word_errors = '0;
        for (int i = 0; i < 16; i++) word_errors = word_errors + 5'(mismatch[i]);
    end

    wire [16:0] sum = {1'b0, errors} + 17'(word_errors);

    // The hunt loads only a state whose bits in use are not all zero, because
    // a zero seed satisfies both polynomials.
    wire [14:0] seed      = d[15:1];
    wire        seed_live = pattern ? (seed != 15'd0) : (seed[14:8] != 7'd0);

    // ---- Lock ------------------------------------------------------------------

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= HUNT;
            history     <= '0;
            clean_words <= '0;
            errors      <= '0;
        end else if (!enable) begin
            phase       <= HUNT;
            clean_words <= '0;
            errors      <= '0;
        end else begin
            case (phase)
                HUNT: begin
                    if (seed_live) begin
                        history     <= seed;
                        phase       <= VERIFY;
                        clean_words <= '0;
                    end
                end

                VERIFY: begin
                    history <= expected[15:1];
                    if (word_errors != 5'd0) begin
                        phase <= HUNT;
                    end else if (clean_words == 3'(VERIFY_WORDS - 1)) begin
                        phase  <= LOCKED;
                        errors <= '0;
                    end else begin
                        clean_words <= clean_words + 3'd1;
                    end
                end

                LOCKED: begin
                    history <= expected[15:1];
                    if (clear)
                        errors <= '0;
                    else
                        errors <= sum[16] ? 16'hffff : sum[15:0];
                end

                default: phase <= HUNT;
            endcase
        end
    end

    assign locked = (phase == LOCKED);

endmodule
