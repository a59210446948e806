// ----------------------------------------------------------------------------
// etalon_regs.sv  Control, status and code override registers
// ----------------------------------------------------------------------------

module etalon_regs #(
    parameter logic [15:0] SETTLE_DEFAULT = 16'd20480
) (
    input  logic        wck,
    input  logic        rst_n,

    input  logic [3:0]  addr,
    input  logic        write,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic        data_ok,
    output logic        pattern,
    output logic        restart,
    output logic        clear_errors,
    output logic [15:0] settle_cycles,
    output logic [6:0]  override,
    output logic [4:0]  tap1_set,
    output logic [4:0]  tap2_set,
    output logic [4:0]  tap3_set,
    output logic [5:0]  trim_e_set,
    output logic [5:0]  trim_o_set,
    output logic [5:0]  trim_x_set,
    output logic [4:0]  lvl_set,

    input  logic [3:0]  state,
    input  logic        ready,
    input  logic        failed,
    input  logic        locked,
    input  logic        bias_ok,
    input  logic [8:0]  flags,
    input  logic [4:0]  tap1,
    input  logic [4:0]  tap2,
    input  logic [4:0]  tap3,
    input  logic [5:0]  trim_e,
    input  logic [5:0]  trim_o,
    input  logic [5:0]  trim_x,
    input  logic [4:0]  lvl,
    input  logic [15:0] errors,
    input  logic [15:0] updates
);

    // ---- Map -------------------------------------------------------------------

    localparam logic [3:0] A_CTRL     = 4'h0;
    localparam logic [3:0] A_STATUS   = 4'h1;
    localparam logic [3:0] A_FLAGS    = 4'h2;
    localparam logic [3:0] A_OVERRIDE = 4'h3;
    localparam logic [3:0] A_TAP1     = 4'h4;
    localparam logic [3:0] A_TAP2     = 4'h5;
    localparam logic [3:0] A_TAP3     = 4'h6;
    localparam logic [3:0] A_TRIM_E   = 4'h7;
    localparam logic [3:0] A_TRIM_O   = 4'h8;
    localparam logic [3:0] A_TRIM_X   = 4'h9;
    localparam logic [3:0] A_LVL      = 4'hA;
    localparam logic [3:0] A_ERRORS   = 4'hB;
    localparam logic [3:0] A_SETTLE   = 4'hC;
    localparam logic [3:0] A_UPDATES  = 4'hD;

    // ---- Writes ----------------------------------------------------------------

    // A write is staged for one cycle before it is decoded, because the host
    // port leaves too little of the cycle for the decode at the slow corner.
    // Reads keep their one-cycle latency and take the address from the port.
    logic        staged_write;
    logic [3:0]  staged_addr;
    logic [15:0] staged_data;

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            staged_write <= 1'b0;
            staged_addr  <= '0;
            staged_data  <= '0;
        end else begin
            staged_write <= write;
            staged_addr  <= addr;
            staged_data  <= wdata;
        end
    end

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            data_ok       <= 1'b0;
            pattern       <= 1'b0;
            restart       <= 1'b0;
            clear_errors  <= 1'b0;
            settle_cycles <= SETTLE_DEFAULT;
            override      <= '0;
            tap1_set      <= '0;
            tap2_set      <= '0;
            tap3_set      <= '0;
            trim_e_set    <= '0;
            trim_o_set    <= '0;
            trim_x_set    <= '0;
            lvl_set       <= '0;
        end else begin
            restart      <= 1'b0;
            clear_errors <= 1'b0;
            if (staged_write) begin
                case (staged_addr)
                    A_CTRL: begin
                        data_ok      <= staged_data[0];
                        pattern      <= staged_data[1];
                        restart      <= staged_data[2];
                        clear_errors <= staged_data[3];
                    end
                    A_OVERRIDE: override      <= staged_data[6:0];
                    A_TAP1:     tap1_set      <= staged_data[4:0];
                    A_TAP2:     tap2_set      <= staged_data[4:0];
                    A_TAP3:     tap3_set      <= staged_data[4:0];
                    A_TRIM_E:   trim_e_set    <= staged_data[5:0];
                    A_TRIM_O:   trim_o_set    <= staged_data[5:0];
                    A_TRIM_X:   trim_x_set    <= staged_data[5:0];
                    A_LVL:      lvl_set       <= staged_data[4:0];
                    A_SETTLE:   settle_cycles <= staged_data;
                    default: ;
                endcase
            end
        end
    end

    // ---- Reads -----------------------------------------------------------------

    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                A_CTRL:     rdata <= {14'd0, pattern, data_ok};
                A_STATUS:   rdata <= {8'd0, bias_ok, locked, failed, ready, state};
                A_FLAGS:    rdata <= {7'd0, flags};
                A_OVERRIDE: rdata <= {9'd0, override};
                A_TAP1:     rdata <= {11'd0, tap1};
                A_TAP2:     rdata <= {11'd0, tap2};
                A_TAP3:     rdata <= {11'd0, tap3};
                A_TRIM_E:   rdata <= {10'd0, trim_e};
                A_TRIM_O:   rdata <= {10'd0, trim_o};
                A_TRIM_X:   rdata <= {10'd0, trim_x};
                A_LVL:      rdata <= {11'd0, lvl};
                A_ERRORS:   rdata <= errors;
                A_SETTLE:   rdata <= settle_cycles;
                A_UPDATES:  rdata <= updates;
                default:    rdata <= '0;
            endcase
        end
    end

endmodule
