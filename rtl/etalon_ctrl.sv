// ----------------------------------------------------------------------------
// etalon_ctrl.sv  Receiver slice control logic, top level
// ----------------------------------------------------------------------------

module etalon_ctrl (
    input  logic        wck,
    input  logic        rst_n,
    input  logic        bias_ok,

    input  logic [15:0] d,
    input  logic [7:0]  e,

    output logic [4:0]  tap1,
    output logic [4:0]  tap2,
    output logic [4:0]  tap3,
    output logic [5:0]  trim_e,
    output logic [5:0]  trim_o,
    output logic [5:0]  trim_x,
    output logic [4:0]  lvl,

    output logic [31:0] word,
    output logic        word_strobe,

    input  logic [3:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        ready,
    output logic        failed
);

    // ---- Reset and bias_ok synchronisers ---------------------------------------

    logic [1:0] reset_sync;
    always_ff @(posedge wck or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    wire rst_sync_n = reset_sync[1];

    logic [1:0] bias_sync;
    always_ff @(posedge wck or negedge rst_sync_n) begin
        if (!rst_sync_n) bias_sync <= '0;
        else             bias_sync <= {bias_sync[0], bias_ok};
    end
    wire bias_good = bias_sync[1];

    // ---- Input word register ---------------------------------------------------

    logic [15:0] d_q;
    logic [7:0]  e_q;
    always_ff @(posedge wck or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            d_q <= '0;
            e_q <= '0;
        end else begin
            d_q <= d;
            e_q <= e;
        end
    end

    // ---- Widening to 32 bits ---------------------------------------------------

    // The older word takes the low half and word[0] stays the earliest bit.
    logic        second;
    logic [15:0] first_half;
    always_ff @(posedge wck or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            second      <= 1'b0;
            first_half  <= '0;
            word        <= '0;
            word_strobe <= 1'b0;
        end else begin
            second      <= !second;
            word_strobe <= second;
            if (second) word <= {d_q, first_half};
            else        first_half <= d_q;
        end
    end

    // ---- Registers -------------------------------------------------------------

    logic        data_ok, pattern, restart, clear_errors;
    logic [15:0] settle_cycles;
    logic [6:0]  override;
    logic [4:0]  tap1_set, tap2_set, tap3_set, lvl_set;
    logic [5:0]  trim_e_set, trim_o_set, trim_x_set;

    logic [3:0]  state;
    logic [8:0]  flags;
    logic        locked;
    logic [15:0] errors, updates;

    etalon_regs u_regs (
        .wck          (wck),
        .rst_n        (rst_sync_n),
        .addr         (reg_addr),
        .write        (reg_write),
        .wdata        (reg_wdata),
        .rdata        (reg_rdata),
        .data_ok      (data_ok),
        .pattern      (pattern),
        .restart      (restart),
        .clear_errors (clear_errors),
        .settle_cycles(settle_cycles),
        .override     (override),
        .tap1_set     (tap1_set),
        .tap2_set     (tap2_set),
        .tap3_set     (tap3_set),
        .trim_e_set   (trim_e_set),
        .trim_o_set   (trim_o_set),
        .trim_x_set   (trim_x_set),
        .lvl_set      (lvl_set),
        .state        (state),
        .ready        (ready),
        .failed       (failed),
        .locked       (locked),
        .bias_ok      (bias_good),
        .flags        (flags),
        .tap1         (tap1),
        .tap2         (tap2),
        .tap3         (tap3),
        .trim_e       (trim_e),
        .trim_o       (trim_o),
        .trim_x       (trim_x),
        .lvl          (lvl),
        .errors       (errors),
        .updates      (updates)
    );

    // ---- Sequencer -------------------------------------------------------------

    logic       cal_start, level_start, adapt_start, check_enable, engines_clear;
    logic       lms_done;
    logic [2:0] cal_done, cal_fail;

    etalon_seq u_seq (
        .wck          (wck),
        .rst_n        (rst_sync_n),
        .restart      (restart),
        .bias_ok      (bias_good),
        .settle_cycles(settle_cycles),
        .data_ok      (data_ok),
        .cal_done     (&cal_done),
        .cal_fail     (cal_fail),
        .lms_done     (lms_done),
        .locked       (locked),
        .cal_start    (cal_start),
        .level_start  (level_start),
        .adapt_start  (adapt_start),
        .check_enable (check_enable),
        .engines_clear(engines_clear),
        .state        (state),
        .flags        (flags),
        .ready        (ready),
        .failed       (failed)
    );

    // ---- Offset calibration of E, O and X --------------------------------------

    logic signed [5:0] trim_code [3];
    logic [7:0]        latch_samples [3];

    // even bits of d come from E, odd bits from O
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            latch_samples[0][k] = d_q[2 * k];
            latch_samples[1][k] = d_q[2 * k + 1];
        end
        latch_samples[2] = e_q;
    end

    for (genvar latch = 0; latch < 3; latch++) begin : g_cal
        etalon_ofscal u_ofscal (
            .wck   (wck),
            .rst_n (rst_sync_n),
            .clear (engines_clear),
            .start (cal_start),
            .sample(latch_samples[latch]),
            .code  (trim_code[latch]),
            .done  (cal_done[latch]),
            .fail  (cal_fail[latch])
        );
    end

    // ---- Adaptation ------------------------------------------------------------

    logic [4:0]        tap1_code, lvl_code;
    logic signed [4:0] tap2_code, tap3_code;

    etalon_sslms u_sslms (
        .wck        (wck),
        .rst_n      (rst_sync_n),
        .clear      (engines_clear),
        .level_start(level_start),
        .adapt_start(adapt_start),
        .d          (d_q),
        .e          (e_q),
        .tap1       (tap1_code),
        .tap2       (tap2_code),
        .tap3       (tap3_code),
        .lvl        (lvl_code),
        .updates    (updates),
        .done       (lms_done)
    );

    // ---- Checker ---------------------------------------------------------------

    etalon_prbs u_prbs (
        .wck    (wck),
        .rst_n  (rst_sync_n),
        .enable (check_enable),
        .pattern(pattern),
        .clear  (clear_errors),
        .d      (d_q),
        .locked (locked),
        .errors (errors)
    );

    // ---- Code outputs ----------------------------------------------------------

    function automatic logic [4:0] sign_magnitude5(input logic signed [4:0] value);
        return value[4] ? {1'b1, 4'(-value)} : {1'b0, value[3:0]};
    endfunction

    function automatic logic [5:0] sign_magnitude6(input logic signed [5:0] value);
        return value[5] ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
    endfunction

    always_ff @(posedge wck or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            tap1   <= '0;
            tap2   <= '0;
            tap3   <= '0;
            trim_e <= '0;
            trim_o <= '0;
            trim_x <= '0;
            lvl    <= '0;
        end else begin
            tap1   <= override[0] ? tap1_set   : tap1_code;
            tap2   <= override[1] ? tap2_set   : sign_magnitude5(tap2_code);
            tap3   <= override[2] ? tap3_set   : sign_magnitude5(tap3_code);
            trim_e <= override[3] ? trim_e_set : sign_magnitude6(trim_code[0]);
            trim_o <= override[4] ? trim_o_set : sign_magnitude6(trim_code[1]);
            trim_x <= override[5] ? trim_x_set : sign_magnitude6(trim_code[2]);
            lvl    <= override[6] ? lvl_set    : lvl_code;
        end
    end

endmodule
