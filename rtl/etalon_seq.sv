// ----------------------------------------------------------------------------
// etalon_seq.sv  Bring-up sequencer with time-outs and failure flags
// ----------------------------------------------------------------------------

module etalon_seq #(
    parameter int BIAS_TIMEOUT  = 65536,
    parameter int CAL_TIMEOUT   = 4096,
    parameter int HOLD_TIMEOUT  = 262144,
    parameter int LEVEL_TIMEOUT = 16384,
    parameter int ADAPT_TIMEOUT = 131072,
    parameter int LOCK_TIMEOUT  = 4096
) (
    input  logic        wck,
    input  logic        rst_n,

    input  logic        restart,
    input  logic        bias_ok,
    input  logic [15:0] settle_cycles,
    input  logic        data_ok,

    input  logic        cal_done,
    input  logic [2:0]  cal_fail,
    input  logic        lms_done,
    input  logic        locked,

    output logic        cal_start,
    output logic        level_start,
    output logic        adapt_start,
    output logic        check_enable,
    output logic        engines_clear,

    output logic [3:0]  state,
    output logic [8:0]  flags,
    output logic        ready,
    output logic        failed
);

    // ---- States ----------------------------------------------------------------

    typedef enum logic [3:0] {
        BIAS   = 4'd0,
        SETTLE = 4'd1,
        CAL    = 4'd2,
        HOLD   = 4'd3,
        LEVEL  = 4'd4,
        ADAPT  = 4'd5,
        LOCK   = 4'd6,
        READY  = 4'd7,
        FAILED = 4'd8
    } state_t;

    // flag bits
    localparam int F_BIAS  = 0;
    localparam int F_CAL   = 1;
    localparam int F_CAL_E = 2;
    localparam int F_CAL_O = 3;
    localparam int F_CAL_X = 4;
    localparam int F_DATA  = 5;
    localparam int F_LEVEL = 6;
    localparam int F_ADAPT = 7;
    localparam int F_LOCK  = 8;

    state_t      current;
    logic [20:0] timer;
    logic        entered;

    // ---- Time-out of the present state -----------------------------------------

    // Each fixed time-out is compared on its own, so that synthesis reduces it
    // to a test of a few timer bits. The timer counts up from 0 in SETTLE, so
    // it meets the settle count first by equality. A count written below the
    // running timer is caught two cycles later by a pipelined compare.
    logic [3:0] chunk_above, chunk_equal;
    logic       timer_over;
    logic       settle_passed;
    logic [1:0] settle_history;

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            chunk_above    <= '0;
            chunk_equal    <= '0;
            timer_over     <= 1'b0;
            settle_passed  <= 1'b0;
            settle_history <= '0;
        end else begin
            for (int c = 0; c < 4; c++) begin
                chunk_above[c] <= timer[4 * c +: 4] > settle_cycles[4 * c +: 4];
                chunk_equal[c] <= timer[4 * c +: 4] == settle_cycles[4 * c +: 4];
            end
            timer_over     <= timer[20:16] != '0;
            settle_passed  <= timer_over || chunk_above[3]
                           || (chunk_equal[3] && (chunk_above[2]
                           || (chunk_equal[2] && (chunk_above[1]
                           || (chunk_equal[1] && (chunk_above[0] || chunk_equal[0]))))));
            settle_history <= {settle_history[0], current == SETTLE};
        end
    end

    wire settle_reached = (timer == 21'(settle_cycles))
                       || (settle_passed && settle_history == 2'b11);

    logic expired;
    always_comb begin
        case (current)
            BIAS:    expired = timer >= 21'(BIAS_TIMEOUT);
            SETTLE:  expired = settle_reached;
            CAL:     expired = timer >= 21'(CAL_TIMEOUT);
            HOLD:    expired = timer >= 21'(HOLD_TIMEOUT);
            LEVEL:   expired = timer >= 21'(LEVEL_TIMEOUT);
            ADAPT:   expired = timer >= 21'(ADAPT_TIMEOUT);
            LOCK:    expired = timer >= 21'(LOCK_TIMEOUT);
            default: expired = 1'b0;
        endcase
    end

    // ---- State register --------------------------------------------------------

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            current <= BIAS;
            timer   <= '0;
            entered <= 1'b1;
            flags   <= '0;
        end else if (restart) begin
            current <= BIAS;
            timer   <= '0;
            entered <= 1'b1;
            flags   <= '0;
        end else begin
            entered <= 1'b0;
            timer   <= timer + 21'd1;

            case (current)
                BIAS: begin
                    if (bias_ok) begin
                        current <= SETTLE;
                        timer   <= '0;
                        entered <= 1'b1;
                    end else if (expired) begin
                        current       <= FAILED;
                        flags[F_BIAS] <= 1'b1;
                    end
                end

                // The settle count is the whole of this state, which
                // therefore cannot fail.
                SETTLE: begin
                    if (expired) begin
                        current <= CAL;
                        timer   <= '0;
                        entered <= 1'b1;
                    end
                end

                CAL: begin
                    if (cal_done && !entered) begin
                        if (cal_fail != 3'b000) begin
                            current        <= FAILED;
                            flags[F_CAL_E] <= cal_fail[0];
                            flags[F_CAL_O] <= cal_fail[1];
                            flags[F_CAL_X] <= cal_fail[2];
                        end else begin
                            current <= HOLD;
                            timer   <= '0;
                            entered <= 1'b1;
                        end
                    end else if (expired) begin
                        current      <= FAILED;
                        flags[F_CAL] <= 1'b1;
                    end
                end

                HOLD: begin
                    if (data_ok) begin
                        current <= LEVEL;
                        timer   <= '0;
                        entered <= 1'b1;
                    end else if (expired) begin
                        current       <= FAILED;
                        flags[F_DATA] <= 1'b1;
                    end
                end

                LEVEL: begin
                    if (lms_done && !entered) begin
                        current <= ADAPT;
                        timer   <= '0;
                        entered <= 1'b1;
                    end else if (expired) begin
                        current        <= FAILED;
                        flags[F_LEVEL] <= 1'b1;
                    end
                end

                ADAPT: begin
                    if (lms_done && !entered) begin
                        current <= LOCK;
                        timer   <= '0;
                        entered <= 1'b1;
                    end else if (expired) begin
                        current        <= FAILED;
                        flags[F_ADAPT] <= 1'b1;
                    end
                end

                LOCK: begin
                    if (locked) begin
                        current <= READY;
                        timer   <= '0;
                    end else if (expired) begin
                        current       <= FAILED;
                        flags[F_LOCK] <= 1'b1;
                    end
                end

                READY:   timer <= '0;
                FAILED:  timer <= '0;
                default: current <= FAILED;
            endcase
        end
    end

    // ---- Engine controls -------------------------------------------------------

    assign cal_start     = entered && (current == CAL);
    assign level_start   = entered && (current == LEVEL);
    assign adapt_start   = entered && (current == ADAPT);
    assign check_enable  = (current == LOCK) || (current == READY);
    assign engines_clear = restart;

    assign state  = current;
    assign ready  = (current == READY);
    assign failed = (current == FAILED);

endmodule
