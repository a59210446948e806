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

    // Bit 0 of the word is the earliest, so it follows history[14].
    logic [30:0] chain;
    logic [15:0] expected;
    always_comb begin
        chain = {16'b0, history};
        for (int i = 0; i < 16; i++) begin
            if (pattern) chain[15 + i] = chain[i] ^ chain[i + 1];
            else         chain[15 + i] = chain[i + 8] ^ chain[i + 9];
        end
        expected = chain[30:15];
    end

    // ---- Error count -----------------------------------------------------------

    wire [15:0] mismatch = d ^ expected;
    logic [4:0] word_errors;
    always_comb begin
        word_errors = '0;
        for (int i = 0; i < 16; i++) word_errors = word_errors + 5'(mismatch[i]);
    end

    wire [16:0] sum = {1'b0, errors} + 17'(word_errors);

    // A zero seed satisfies both polynomials, so the hunt loads only a state
    // whose bits in use are not all zero.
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
                    history <= chain[30:16];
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
                    history <= chain[30:16];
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
