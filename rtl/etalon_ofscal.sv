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

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

    phase_t      phase;
    logic [7:0]  wait_count;
    logic [7:0]  cycle_count;
    logic [8:0]  ones;
    logic [8:0]  last_ones;
    logic        first;
    logic        down;

    // ---- Sample count ----------------------------------------------------------

    logic [3:0] sample_ones;
    always_comb begin
        sample_ones = '0;
        for (int i = 0; i < 8; i++) sample_ones = sample_ones + 4'(sample[i]);
    end

    wire [8:0] total = ones + 9'(sample_ones);
    wire       high  = total > 9'(HALF);

    // distance from an even split
    function automatic logic [8:0] spread(input logic [8:0] count);
        return (count > 9'(HALF)) ? count - 9'(HALF) : 9'(HALF) - count;
    endfunction

    wire at_end   = down ? (code == -6'sd31) : (code == 6'sd31);
    wire lopsided = down ? (total >= 9'(ONE_SIDED)) : (total <= 9'(SAMPLES - ONE_SIDED));

    // ---- Search ----------------------------------------------------------------

    // The trim sign bit at 0 raises the summing node, so a latch reading mostly
    // ones is walked towards negative codes.
    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            code        <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            wait_count  <= '0;
            cycle_count <= '0;
            ones        <= '0;
            last_ones   <= '0;
            first       <= 1'b1;
            down        <= 1'b0;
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
            wait_count <= '0;
        end else begin
            case (phase)
                SETTLE: begin
                    wait_count <= wait_count + 8'd1;
                    if (wait_count == 8'(WAIT - 1)) begin
                        phase       <= COUNT;
                        cycle_count <= '0;
                        ones        <= '0;
                    end
                end

                COUNT: begin
                    ones        <= total;
                    cycle_count <= cycle_count + 8'd1;
                    if (cycle_count == 8'(CYCLES - 1)) begin
                        last_ones  <= total;
                        wait_count <= '0;
                        first      <= 1'b0;

                        if (first) begin
                            down  <= high;
                            code  <= high ? -6'sd1 : 6'sd1;
                            phase <= SETTLE;
                        end else if (high != down) begin
                            // After the crossing, keep whichever of the last
                            // two codes sat nearer an even split.
                            if (spread(last_ones) < spread(total))
                                code <= down ? code + 6'sd1 : code - 6'sd1;
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else if (at_end) begin
                            fail  <= lopsided;
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            code  <= down ? code - 6'sd1 : code + 6'sd1;
                            phase <= SETTLE;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
