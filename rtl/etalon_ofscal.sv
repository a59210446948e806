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
    input  logic [7:0]        sample,       // next samples, ahead of the input word register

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
    logic [9:0]  pair;              // ones plus last_ones
    logic [3:0]  sample_ones;
    logic        first;
    logic        down;

    // ---- Sample count ----------------------------------------------------------

    // The count is registered beside the input word register, so it belongs to
    // the word that register now holds.
    logic [3:0] next_ones;
    always_comb begin
        next_ones = '0;
        for (int i = 0; i < 8; i++) next_ones = next_ones + 4'(sample[i]);
    end

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) sample_ones <= '0;
        else        sample_ones <= next_ones;
    end

    wire [8:0] total = ones + 9'(sample_ones);
    wire       high  = total > 9'(HALF);

    // Past the crossing, last_ones and total lie on opposite sides of HALF, so
    // comparing their distances from an even split reduces to their sum
    // against SAMPLES.
    wire [9:0] pair_total = pair + 10'(sample_ones);
    wire       back       = down ? (pair_total < 10'(SAMPLES)) : (pair_total > 10'(SAMPLES));

    wire at_end   = down ? (code == -6'sd31) : (code == 6'sd31);
    wire lopsided = down ? (total >= 9'(ONE_SIDED)) : (total <= 9'(SAMPLES - ONE_SIDED));

    wire signed [5:0] code_onward = down ? code - 6'sd1 : code + 6'sd1;
    wire signed [5:0] code_back   = down ? code + 6'sd1 : code - 6'sd1;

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
            pair        <= '0;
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
                        pair        <= 10'(last_ones);
                    end
                end

                COUNT: begin
                    ones        <= total;
                    pair        <= pair_total;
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
                            if (back)
                                code <= code_back;
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else if (at_end) begin
                            fail  <= lopsided;
                            phase <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            code  <= code_onward;
                            phase <= SETTLE;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
