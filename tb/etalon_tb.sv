// ----------------------------------------------------------------------------
// etalon_tb.sv  Self-checking bench of the logic around the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module etalon_tb;

    // ---- Model -----------------------------------------------------------------

    import "DPI-C" function int  model_open(input string params, input int seed);
    import "DPI-C" function void model_pattern(input int kind);
    import "DPI-C" function void model_phase_ps(input real ps);
    import "DPI-C" function void model_extra_offset_mv(input int latch, input real mv);
    import "DPI-C" function void model_codes(input int tap1, input int tap2, input int tap3,
                                             input int trim_e, input int trim_o, input int trim_x,
                                             input int lvl);
    import "DPI-C" function void model_word(output int d, output int e);
    import "DPI-C" function real model_eye_mv();
    import "DPI-C" function real model_heye_ui();
    import "DPI-C" function real model_log10_ber_19db();
    import "DPI-C" function void model_close();

    localparam real UI_PS = 333.333;

    // sequencer states and flag bits as the STATUS and FLAGS registers give them
    localparam int S_HOLD   = 3;
    localparam int S_CAL    = 2;
    localparam int S_LEVEL  = 4;
    localparam int S_ADAPT  = 5;
    localparam int S_READY  = 7;
    localparam int S_FAILED = 8;

    localparam int F_BIAS  = 1 << 0;
    localparam int F_CAL_E = 1 << 2;
    localparam int F_CAL_X = 1 << 4;
    localparam int F_DATA  = 1 << 5;
    localparam int F_LEVEL = 1 << 6;
    localparam int F_LOCK  = 1 << 8;

    localparam int A_CTRL     = 'h0;
    localparam int A_STATUS   = 'h1;
    localparam int A_FLAGS    = 'h2;
    localparam int A_OVERRIDE = 'h3;
    localparam int A_TAP1     = 'h4;
    localparam int A_TRIM_E   = 'h7;
    localparam int A_ERRORS   = 'hB;
    localparam int A_SETTLE   = 'hC;
    localparam int A_UPDATES  = 'hD;

    localparam int CTRL_DATA    = 1;
    localparam int CTRL_PRBS15  = 2;
    localparam int CTRL_CLEAR   = 8;

    localparam int SETTLE_DEFAULT = 20480;
    localparam int BIAS_TIMEOUT   = 65536;
    localparam int HOLD_TIMEOUT   = 262144;
    localparam int LEVEL_TIMEOUT  = 16384;

    // ---- Clock and DUT ---------------------------------------------------------

    logic wck = 1'b0;
    always #2.6667 wck = !wck;      // 187.5 MHz

    logic        rst_n = 1'b0;
    logic        bias_ok = 1'b0;
    logic [15:0] d = '0;
    logic [7:0]  e = '0;
    logic [4:0]  tap1, tap2, tap3, lvl;
    logic [5:0]  trim_e, trim_o, trim_x;
    logic [31:0] word;
    logic        word_strobe;
    logic [3:0]  reg_addr = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        ready, failed;

    etalon_ctrl dut (.*);

    // ---- Bookkeeping -----------------------------------------------------------

    int     failures = 0;
    int     cases = 0;
    int     case_failures;
    string  case_name = "";
    longint cycle = 0;

    always @(posedge wck) cycle <= cycle + 1;

    function automatic void check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("  check failed in %s: %s", case_name, what);
        end
    endfunction

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
        cases++;
    endtask

    task automatic end_case(input string detail);
        $display("case %-18s %s  %s", case_name, (case_failures == 0) ? "pass" : "FAIL", detail);
    endtask

    // ---- Model link ------------------------------------------------------------

    // Two word stages stand in for the deserialiser's capture and output
    // registers. Codes reach the samples about four wck cycles late.
    bit          linked = 1'b0;
    bit          codes_stale = 1'b1;
    bit          force_zero = 1'b0;
    logic [15:0] flip = '0;
    logic [15:0] d_stage = '0;
    logic [7:0]  e_stage = '0;
    logic [37:0] sent = '0;

    wire  [37:0] port_codes = {tap1, tap2, tap3, trim_e, trim_o, trim_x, lvl};

    always @(negedge wck) begin
        if (linked) begin
            int dw, ew;
            if (codes_stale || port_codes != sent) begin
                model_codes(int'(tap1), int'(tap2), int'(tap3), int'(trim_e), int'(trim_o),
                            int'(trim_x), int'(lvl));
                sent        = port_codes;
                codes_stale = 1'b0;
            end
            model_word(dw, ew);
            d       <= d_stage;
            e       <= e_stage;
            d_stage <= force_zero ? 16'd0 : (dw[15:0] ^ flip);
            e_stage <= ew[7:0];
        end
    end

    // ---- Assertions ------------------------------------------------------------

    int state_now;
    assign state_now = int'(dut.state);

    // an override reaches the code ports a cycle late and counts for three
    logic [2:0] override_recent = '0;
    always @(posedge wck) override_recent <= {override_recent[1:0], dut.override != 7'd0};
    wire overridden = (dut.override != 7'd0) || (override_recent != 3'd0);

    wire outputs_known = !$isunknown({tap1, tap2, tap3, trim_e, trim_o, trim_x, lvl,
                                      word, word_strobe, reg_rdata, ready, failed});

    // Every failed assertion counts, and the first 20 are printed.
    int assertions_shown = 0;
    function automatic void assertion_failed(input string what);
        failures++;
        if (assertions_shown < 20) $display("  assertion failed at cycle %0d: %s", cycle, what);
        assertions_shown++;
    endfunction

    property never_ready_and_failed;
        @(posedge wck) disable iff (!rst_n) !(ready && failed);
    endproperty
    assert property (never_ready_and_failed)
        else assertion_failed("ready with failed");

    // M7: offset calibration sees taps and level at code 0
    property calibration_taps_zero;
        @(posedge wck) disable iff (!rst_n || overridden)
            (state_now == S_CAL) |-> (tap1 == 0 && tap2 == 0 && tap3 == 0 && lvl == 0);
    endproperty
    assert property (calibration_taps_zero)
        else assertion_failed("taps or level on in calibration");

    // M5: codes hold still once ready
    property ready_codes_still;
        @(posedge wck) disable iff (!rst_n || overridden)
            (ready && $past(ready)) |-> $stable(port_codes);
    endproperty
    assert property (ready_codes_still)
        else assertion_failed("codes moved after ready");

    property strobe_alternates;
        @(posedge wck) disable iff (!dut.rst_sync_n) $past(dut.rst_sync_n, 2) |-> (word_strobe != $past(word_strobe));
    endproperty
    assert property (strobe_alternates)
        else assertion_failed("word strobe missed a cycle");

    // the older of two words takes the low half
    property word_pairs;
        @(posedge wck) disable iff (!dut.rst_sync_n)
            ($past(dut.rst_sync_n, 4) && word_strobe) |-> (word == {$past(d, 2), $past(d, 3)});
    endproperty
    assert property (word_pairs)
        else assertion_failed("32-bit word differs from its two inputs");

    property no_negative_zero;
        @(posedge wck) disable iff (!rst_n || overridden)
            tap2 != 5'h10 && tap3 != 5'h10 && trim_e != 6'h20 && trim_o != 6'h20 && trim_x != 6'h20;
    endproperty
    assert property (no_negative_zero)
        else assertion_failed("sign-magnitude code at minus zero");

    property known_outputs;
        @(posedge wck) disable iff (!rst_n) outputs_known;
    endproperty
    assert property (known_outputs)
        else assertion_failed("unknown output bit");

    // ---- Register access -------------------------------------------------------

    task automatic reg_write_word(input int address, input int value);
        @(negedge wck);
        reg_addr  = 4'(address);
        reg_wdata = 16'(value);
        reg_write = 1'b1;
        @(negedge wck);
        reg_write = 1'b0;
    endtask

    task automatic reg_read_word(input int address, output int value);
        @(negedge wck);
        reg_addr = 4'(address);
        @(negedge wck);
        value = int'(reg_rdata);
    endtask

    task automatic run_cycles(input int count);
        repeat (count) @(posedge wck);
    endtask

    // Waits for the sequencer to reach a state, or to fail on the way;
    // returns the cycles waited, or -1 if the state was not reached.
    task automatic wait_state(input int target, input int limit, output int waited);
        waited = 0;
        while (state_now != target && !(target != S_FAILED && failed) && waited < limit) begin
            @(posedge wck);
            waited++;
        end
        if (state_now != target) waited = -1;
    endtask

    // ---- Helpers ---------------------------------------------------------------

    function automatic int signed_code(input int raw, input int width);
        int magnitude = raw & ((1 << (width - 1)) - 1);
        return ((raw >> (width - 1)) & 1) ? -magnitude : magnitude;
    endfunction

    function automatic int raw_code(input int value, input int width);
        return (value < 0) ? ((1 << (width - 1)) | -value) : value;
    endfunction

    task automatic clear_extra_offsets();
        for (int latch = 0; latch < 3; latch++) model_extra_offset_mv(latch, 0.0);
    endtask

    // Reset with the line idle; bias_ok rises once the settle count is written.
    task automatic reset_dut(input bit bias, input int settle);
        linked     = 1'b1;
        force_zero = 1'b0;
        flip       = '0;
        bias_ok    = 1'b0;
        model_pattern(0);
        clear_extra_offsets();
        @(negedge wck);
        rst_n = 1'b0;
        run_cycles(4);
        @(negedge wck);
        rst_n = 1'b1;
        run_cycles(4);
        if (settle != SETTLE_DEFAULT) reg_write_word(A_SETTLE, settle);
        bias_ok = bias;
    endtask

    string corner_now = "";
    real   phase_now = 0.0;

    // Opens a corner's model and picks the clock phase with the widest eye at
    // code 0, which the bring-up cases start from.
    task automatic open_corner(input string path, input string corner, output bit opened);
        real best_eye, eye;
        opened = 1'b1;
        if (corner == corner_now) return;
        if (corner_now != "") model_close();
        corner_now = "";
        if (model_open(path, 7) != 0) begin
            opened = 1'b0;
            return;
        end
        corner_now = corner;
        model_codes(0, 0, 0, 0, 0, 0, 0);
        codes_stale = 1'b1;
        model_pattern(7);
        best_eye = -1.0e9;
        for (int step = 0; step < 32; step++) begin
            model_phase_ps(step * 2.0 * UI_PS / 32.0);
            eye = model_eye_mv();
            if (eye > best_eye) begin
                best_eye  = eye;
                phase_now = step * 2.0 * UI_PS / 32.0;
            end
        end
        model_phase_ps(phase_now);
        model_pattern(0);
    endtask

    // codes as signed integers: tap1 tap2 tap3 trim_e trim_o trim_x lvl
    task automatic read_codes(output int codes[7]);
        codes[0] = int'(tap1);
        codes[1] = signed_code(int'(tap2), 5);
        codes[2] = signed_code(int'(tap3), 5);
        codes[3] = signed_code(int'(trim_e), 6);
        codes[4] = signed_code(int'(trim_o), 6);
        codes[5] = signed_code(int'(trim_x), 6);
        codes[6] = int'(lvl);
    endtask

    function automatic real eye_with(input int codes[7]);
        model_codes(codes[0], raw_code(codes[1], 5), raw_code(codes[2], 5),
                    raw_code(codes[3], 6), raw_code(codes[4], 6), raw_code(codes[5], 6), codes[6]);
        codes_stale = 1'b1;
        return model_eye_mv();
    endfunction

    // Brings the part up with an idle line through calibration, then starts
    // the pattern and confirms data. Gives the cycles from reset to ready, or -1.
    task automatic bring_up(input int kind, input int settle, input int hold_cycles,
                            output int to_ready);
        int waited, control, start;
        control  = (kind == 15) ? CTRL_PRBS15 : 0;
        to_ready = -1;
        start    = int'(cycle);
        reset_dut(1'b1, settle);
        reg_write_word(A_CTRL, control);
        wait_state(S_HOLD, settle + 8192, waited);
        if (waited < 0) return;
        model_pattern(kind);
        run_cycles(hold_cycles);
        if (state_now != S_HOLD) return;
        reg_write_word(A_CTRL, control | CTRL_DATA);
        wait_state(S_READY, 200000, waited);
        if (waited < 0) return;
        to_ready = int'(cycle) - start;
    endtask

    // ---- Cases -----------------------------------------------------------------

    task automatic case_bring_up(input string corner, input int kind);
        int    to_ready, errors, flags;
        int    codes[7], variant[7];
        real   eye, eye_flat, eye_flip;
        string detail;

        begin_case($sformatf("bringup_%s_prbs%0d", corner, kind));
        bring_up(kind, SETTLE_DEFAULT, 64, to_ready);
        check(to_ready >= 0, "ready not reached");
        reg_read_word(A_FLAGS, flags);
        check(flags == 0, $sformatf("flags 0x%03x", flags));
        if (to_ready < 0) begin end_case($sformatf("state %0d", state_now)); return; end

        // checker over 2048 words
        reg_write_word(A_CTRL, ((kind == 15) ? CTRL_PRBS15 : 0) | CTRL_DATA | CTRL_CLEAR);
        run_cycles(2048);
        reg_read_word(A_ERRORS, errors);
        check(errors == 0, $sformatf("%0d bit errors in 32768", errors));

        // L3: the trained level sits inside its range
        read_codes(codes);
        check(codes[6] > 0 && codes[6] < 31, $sformatf("level code %0d at the end of its range", codes[6]));

        // Trained taps must beat taps at 0, tap 1 at 0 and each of taps 2 and
        // 3 with its sign turned, which a wrong update sign would not. The
        // 10 mV allowance covers the one-code dither of sign-sign LMS.
        linked   = 1'b0;
        eye      = eye_with(codes);
        variant  = codes;
        variant[0] = 0; variant[1] = 0; variant[2] = 0;
        eye_flat = eye_with(variant);
        check(eye >= eye_flat - 10.0, $sformatf("eye %.1f mV below %.1f mV with taps at 0", eye, eye_flat));
        for (int tap = 1; tap < 3; tap++) begin
            variant      = codes;
            variant[tap] = -codes[tap];
            eye_flip     = eye_with(variant);
            check(eye >= eye_flip - 10.0,
                  $sformatf("eye %.1f mV below %.1f mV with tap %0d turned", eye, eye_flip, tap + 1));
        end
        variant    = codes;
        variant[0] = 0;
        eye_flip   = eye_with(variant);
        check(eye >= eye_flip - 10.0, $sformatf("eye %.1f mV below %.1f mV with tap 1 at 0", eye, eye_flip));
        void'(eye_with(codes));
        linked = 1'b1;

        detail = $sformatf("ready at %0d cycles, taps %0d %0d %0d, trims %0d %0d %0d, lvl %0d, eye %.1f mV at %.1f ps",
                           to_ready, codes[0], codes[1], codes[2], codes[3], codes[4], codes[5],
                           codes[6], eye, phase_now);
        end_case(detail);
    endtask

    // M4: an offset beyond the trim range ends with the latch's flag
    task automatic case_cal_fail(input int latch, input real offset_mv, input int flag);
        int waited, flags, status, trim;
        begin_case($sformatf("cal_fail_%s", (latch == 0) ? "e" : (latch == 1) ? "o" : "x"));
        reset_dut(1'b1, SETTLE_DEFAULT);
        model_extra_offset_mv(latch, offset_mv);
        wait_state(S_FAILED, SETTLE_DEFAULT + 8192, waited);
        check(waited >= 0, "calibration did not fail");
        reg_read_word(A_FLAGS, flags);
        reg_read_word(A_STATUS, status);
        reg_read_word(A_TRIM_E + latch, trim);
        check(flags == flag, $sformatf("flags 0x%03x, expected 0x%03x", flags, flag));
        check((status & 'h3f) == ('h20 | S_FAILED), $sformatf("status 0x%02x", status));
        check(signed_code(trim, 6) == ((offset_mv > 0) ? -31 : 31),
              $sformatf("trim %0d not at its end", signed_code(trim, 6)));
        model_extra_offset_mv(latch, 0.0);
        end_case($sformatf("%.0f mV, flags 0x%03x, trim %0d", offset_mv, flags, signed_code(trim, 6)));
    endtask

    // R7: bias_ok never rises
    task automatic case_bias_low();
        int waited, flags, status, settle, codes;
        begin_case("bias_low");
        reset_dut(1'b0, SETTLE_DEFAULT);
        wait_state(S_FAILED, BIAS_TIMEOUT + 64, waited);
        check(waited >= BIAS_TIMEOUT - 8, $sformatf("failed after %0d cycles", waited));
        reg_read_word(A_FLAGS, flags);
        reg_read_word(A_STATUS, status);
        check(flags == F_BIAS, $sformatf("flags 0x%03x", flags));
        check(status == ('h20 | S_FAILED), $sformatf("status 0x%02x", status));
        codes = int'(tap1) | int'(tap2) | int'(tap3) | int'(trim_e) | int'(trim_o) | int'(trim_x) | int'(lvl);
        check(codes == 0, "codes left at non-zero");
        reg_write_word(A_SETTLE, 'h1234);
        reg_read_word(A_SETTLE, settle);
        check(settle == 'h1234, "register write not read back while failed");
        end_case($sformatf("failed after %0d cycles, flags 0x%03x, status 0x%02x", waited, flags, status));
    endtask

    // S1: the coupling capacitors charge after power-up. The bench shows the
    // charging as an offset decaying with 10 us (1875 cycles) on every latch.
    task automatic settle_run(input int settle, input bit disturb, output int trims[3],
                              output int cal_cycle, output bit ok);
        int  flags, start;
        int  codes[7];
        real charge;
        reset_dut(1'b1, settle);
        start     = int'(cycle);
        cal_cycle = -1;
        while (state_now != S_HOLD && !failed && int'(cycle) - start < settle + 8192) begin
            if (disturb && ((int'(cycle) - start) % 16 == 0)) begin
                charge = 250.0 * $exp(-real'(int'(cycle) - start) / 1875.0);
                for (int latch = 0; latch < 3; latch++) model_extra_offset_mv(latch, charge);
            end
            if (cal_cycle < 0 && state_now == S_CAL) cal_cycle = int'(cycle) - start;
            @(posedge wck);
        end
        clear_extra_offsets();
        reg_read_word(A_FLAGS, flags);
        read_codes(codes);
        for (int latch = 0; latch < 3; latch++) trims[latch] = codes[latch + 3];
        ok = (state_now == S_HOLD) && (flags == 0);
    endtask

    task automatic case_settle();
        int clean[3], slow[3], early[3];
        int cal_clean, cal_slow, cal_early;
        bit ok_clean, ok_slow, ok_early, same;
        begin_case("settle");
        settle_run(SETTLE_DEFAULT, 1'b0, clean, cal_clean, ok_clean);
        settle_run(SETTLE_DEFAULT, 1'b1, slow, cal_slow, ok_slow);
        check(ok_clean && ok_slow, "calibration did not reach the hold");
        check(cal_slow >= SETTLE_DEFAULT, $sformatf("calibration started %0d cycles after bias_ok", cal_slow));
        for (int latch = 0; latch < 3; latch++)
            check(slow[latch] - clean[latch] <= 1 && clean[latch] - slow[latch] <= 1,
                  $sformatf("latch %0d trim %0d against %0d on a settled line", latch, slow[latch], clean[latch]));

        // The same charging with a settle count of 1024 must show, or the
        // case could not see an early calibration.
        settle_run(1024, 1'b1, early, cal_early, ok_early);
        same = ok_early;
        for (int latch = 0; latch < 3; latch++)
            if (early[latch] - clean[latch] > 1 || clean[latch] - early[latch] > 1) same = 1'b0;
        check(!same, "a settle count of 1024 gave the settled trims");
        end_case($sformatf("calibration at %0d cycles, trims %0d %0d %0d against %0d %0d %0d",
                           cal_slow, slow[0], slow[1], slow[2], clean[0], clean[1], clean[2]));
    endtask

    // S3: data arrives before the confirming write, and the sequencer waits
    task automatic case_data_early();
        int waited, to_ready, errors, flags;
        bit moved;
        begin_case("data_early");
        reset_dut(1'b1, SETTLE_DEFAULT);
        reg_write_word(A_CTRL, 0);
        wait_state(S_HOLD, SETTLE_DEFAULT + 8192, waited);
        check(waited >= 0, "hold not reached");
        model_pattern(7);
        moved = 1'b0;
        repeat (5000) begin
            @(posedge wck);
            if (state_now != S_HOLD || tap1 != 0 || tap2 != 0 || tap3 != 0 || lvl != 0) moved = 1'b1;
        end
        check(!moved, "adaptation began before the write");
        reg_write_word(A_CTRL, CTRL_DATA);
        wait_state(S_READY, 200000, to_ready);
        check(to_ready >= 0, "ready not reached");
        reg_write_word(A_CTRL, CTRL_DATA | CTRL_CLEAR);
        run_cycles(2048);
        reg_read_word(A_ERRORS, errors);
        reg_read_word(A_FLAGS, flags);
        check(errors == 0 && flags == 0, $sformatf("%0d errors, flags 0x%03x", errors, flags));
        end_case($sformatf("held 5000 cycles on live data, ready %0d cycles after the write, %0d errors",
                           to_ready, errors));
    endtask

    // S3: the line stays idle past every later time-out before data and its
    // write arrive
    task automatic case_data_late();
        int waited, to_ready, errors, flags;
        bit moved;
        begin_case("data_late");
        reset_dut(1'b1, SETTLE_DEFAULT);
        reg_write_word(A_CTRL, 0);
        wait_state(S_HOLD, SETTLE_DEFAULT + 8192, waited);
        check(waited >= 0, "hold not reached");
        moved = 1'b0;
        repeat (100000) begin
            @(posedge wck);
            if (state_now != S_HOLD) moved = 1'b1;
        end
        check(!moved, "left the hold on an idle line");
        model_pattern(7);
        run_cycles(64);
        reg_write_word(A_CTRL, CTRL_DATA);
        wait_state(S_READY, 200000, to_ready);
        check(to_ready >= 0, "ready not reached");
        reg_write_word(A_CTRL, CTRL_DATA | CTRL_CLEAR);
        run_cycles(2048);
        reg_read_word(A_ERRORS, errors);
        reg_read_word(A_FLAGS, flags);
        check(errors == 0 && flags == 0, $sformatf("%0d errors, flags 0x%03x", errors, flags));
        end_case($sformatf("idle 100000 cycles in the hold, ready %0d cycles after the write", to_ready));
    endtask

    // S3: no write ever confirms data
    task automatic case_data_none();
        int waited, hold_entry, flags, status;
        begin_case("data_none");
        reset_dut(1'b1, SETTLE_DEFAULT);
        reg_write_word(A_CTRL, 0);
        wait_state(S_HOLD, SETTLE_DEFAULT + 8192, waited);
        check(waited >= 0, "hold not reached");
        hold_entry = int'(cycle);
        wait_state(S_FAILED, HOLD_TIMEOUT + 64, waited);
        check(waited >= HOLD_TIMEOUT - 8, $sformatf("failed %0d cycles into the hold", int'(cycle) - hold_entry));
        reg_read_word(A_FLAGS, flags);
        reg_read_word(A_STATUS, status);
        check(flags == F_DATA, $sformatf("flags 0x%03x", flags));
        check((status & 'h3f) == ('h20 | S_FAILED), $sformatf("status 0x%02x", status));
        end_case($sformatf("failed %0d cycles into the hold, flags 0x%03x", int'(cycle) - hold_entry, flags));
    endtask

    // M6: a burst of bit errors is counted once per error
    task automatic case_burst();
        int to_ready, errors_before, errors_after, status;
        begin_case("burst");
        bring_up(7, SETTLE_DEFAULT, 64, to_ready);
        check(to_ready >= 0, "ready not reached");
        reg_write_word(A_CTRL, CTRL_DATA | CTRL_CLEAR);
        run_cycles(256);
        reg_read_word(A_ERRORS, errors_before);
        @(negedge wck);
        flip = 16'h0f81;            // 6 errors
        @(negedge wck);
        flip = 16'h8001;            // 2 errors
        @(negedge wck);
        flip = '0;
        run_cycles(100);
        @(negedge wck);
        flip = 16'h0010;
        @(negedge wck);
        flip = '0;
        run_cycles(300);
        @(negedge wck);
        flip = 16'h0400;
        @(negedge wck);
        flip = '0;
        run_cycles(256);
        reg_read_word(A_ERRORS, errors_after);
        reg_read_word(A_STATUS, status);
        check(errors_before == 0, $sformatf("%0d errors before the burst", errors_before));
        check(errors_after - errors_before == 10, $sformatf("%0d errors counted for 10 flipped bits", errors_after - errors_before));
        check((status & 'h40) != 0, "checker lost lock");
        end_case($sformatf("%0d errors counted for 10 flipped bits", errors_after - errors_before));
    endtask

    // M6: an all-zero word satisfies both polynomials and must never lock
    task automatic case_lock_zero();
        int waited, flags;
        begin_case("lock_zero");
        reset_dut(1'b1, SETTLE_DEFAULT);
        reg_write_word(A_CTRL, 0);
        wait_state(S_HOLD, SETTLE_DEFAULT + 8192, waited);
        model_pattern(7);
        run_cycles(64);
        reg_write_word(A_CTRL, CTRL_DATA);
        wait_state(S_ADAPT, 200000, waited);
        run_cycles(2);
        waited = 0;
        while (!(state_now == S_ADAPT && dut.lms_done) && !failed && waited < 200000) begin
            @(posedge wck);
            waited++;
        end
        check(state_now == S_ADAPT, "adaptation did not end");
        @(negedge wck);
        force_zero = 1'b1;
        wait_state(S_FAILED, 8192, waited);
        force_zero = 1'b0;
        reg_read_word(A_FLAGS, flags);
        check(waited >= 0 && flags == F_LOCK, $sformatf("state %0d, flags 0x%03x", state_now, flags));
        end_case($sformatf("flags 0x%03x after a zero line", flags));
    endtask

    // A line stuck at 0 after the write gives level start no samples
    task automatic case_level_dead();
        int waited, flags, status;
        begin_case("level_dead");
        reset_dut(1'b1, SETTLE_DEFAULT);
        reg_write_word(A_CTRL, 0);
        wait_state(S_HOLD, SETTLE_DEFAULT + 8192, waited);
        check(waited >= 0, "hold not reached");
        force_zero = 1'b1;
        run_cycles(8);
        reg_write_word(A_CTRL, CTRL_DATA);
        wait_state(S_FAILED, LEVEL_TIMEOUT + 64, waited);
        force_zero = 1'b0;
        reg_read_word(A_FLAGS, flags);
        reg_read_word(A_STATUS, status);
        check(waited >= LEVEL_TIMEOUT - 8, $sformatf("failed %0d cycles after the write", waited));
        check(flags == F_LEVEL, $sformatf("flags 0x%03x", flags));
        check((status & 'h3f) == ('h20 | S_FAILED), $sformatf("status 0x%02x", status));
        end_case($sformatf("failed %0d cycles after the write, flags 0x%03x", waited, flags));
    endtask

    // Every code can be overridden and read back, and the trained code
    // returns once its override is cleared.
    task automatic case_override();
        int to_ready, value, override_bits;
        int trained[7];
        int written[7];
        written = '{21, 'h13, 'h1a, 'h25, 'h0b, 'h31, 9};
        begin_case("override");
        bring_up(7, SETTLE_DEFAULT, 64, to_ready);
        check(to_ready >= 0, "ready not reached");
        for (int index = 0; index < 7; index++) begin
            reg_read_word(A_TAP1 + index, value);
            trained[index] = value;
            reg_write_word(A_TAP1 + index, written[index]);
        end
        reg_write_word(A_OVERRIDE, 'h7f);
        run_cycles(2);
        for (int index = 0; index < 7; index++) begin
            reg_read_word(A_TAP1 + index, value);
            check(value == written[index], $sformatf("code %0d reads 0x%02x, written 0x%02x", index, value, written[index]));
        end
        check(int'(tap1) == written[0] && int'(tap2) == written[1] && int'(tap3) == written[2] &&
              int'(trim_e) == written[3] && int'(trim_o) == written[4] && int'(trim_x) == written[5] &&
              int'(lvl) == written[6], "port codes differ from the override");
        reg_write_word(A_OVERRIDE, 0);
        reg_read_word(A_OVERRIDE, override_bits);
        run_cycles(2);
        for (int index = 0; index < 7; index++) begin
            reg_read_word(A_TAP1 + index, value);
            check(value == trained[index], $sformatf("code %0d did not return to 0x%02x", index, trained[index]));
        end
        check(override_bits == 0, "override bits not cleared");
        end_case("seven codes set, read back and released");
    endtask

    // ---- Training --------------------------------------------------------------

    int          trace_handle = 0;
    int          trace_index  = 0;
    logic [15:0] trace_updates = '0;

    always @(posedge wck) begin
        trace_updates <= dut.updates;
        if (trace_handle != 0 && (state_now == S_LEVEL || state_now == S_ADAPT)
                              && (dut.level_start || dut.adapt_start || dut.updates != trace_updates)) begin
            $fdisplay(trace_handle, "%0d %0d %0d %0d %0d %0d", trace_index, state_now,
                      int'(dut.tap1_code), int'(dut.tap2_code), int'(dut.tap3_code), int'(dut.lvl_code));
            trace_index++;
        end
    end

    // Ranks 16 phases over 2 UI by the model eye with every code at 0, brings
    // the logic up at the best five, keeps the phase with the widest trained
    // eye and trains once more there. A phase 1 UI away swaps E and O and
    // gives the same eye, so each pair is tried once.
    localparam int TRAIN_PHASES = 16;
    localparam int TRAIN_TRIED  = 5;

    task automatic train(input string path, input string out, input string trace);
        bit  opened;
        int  to_ready, handle, updates, pick;
        int  codes[7];
        bit  tried[TRAIN_PHASES];
        real screen[TRAIN_PHASES];
        real phase, eye, best_eye, best_phase;
        begin_case("train");
        open_corner(path, "train", opened);
        check(opened, $sformatf("model parameter file %s refused", path));
        if (!opened) begin end_case("no model"); return; end

        model_codes(0, 0, 0, 0, 0, 0, 0);
        codes_stale = 1'b1;
        model_pattern(7);
        for (int step = 0; step < TRAIN_PHASES; step++) begin
            model_phase_ps(step * 2.0 * UI_PS / TRAIN_PHASES);
            screen[step] = model_eye_mv();
            tried[step]  = 1'b0;
        end
        model_pattern(0);

        // The settle count is cut to 256 cycles here, because the model has
        // no coupling capacitors to charge.
        best_eye   = -1.0e9;
        best_phase = 0.0;
        repeat (TRAIN_TRIED) begin
            pick = -1;
            for (int step = 0; step < TRAIN_PHASES; step++)
                if (!tried[step] && (pick < 0 || screen[step] > screen[pick])) pick = step;
            tried[pick] = 1'b1;
            tried[(pick + TRAIN_PHASES / 2) % TRAIN_PHASES] = 1'b1;
            phase = pick * 2.0 * UI_PS / TRAIN_PHASES;
            model_phase_ps(phase);
            bring_up(7, 256, 64, to_ready);
            if (to_ready < 0) begin
                $display("  phase %6.1f ps  eye %6.1f mV at code 0, not ready", phase, screen[pick]);
                continue;
            end
            eye = model_eye_mv();
            $display("  phase %6.1f ps  eye %6.1f mV at code 0, %6.1f mV trained", phase, screen[pick], eye);
            if (eye > best_eye) begin
                best_eye   = eye;
                best_phase = phase;
            end
        end
        check(best_eye > -1.0e9, "ready reached at no phase");

        model_phase_ps(best_phase);
        if (trace != "") begin
            trace_handle = $fopen(trace, "w");
            check(trace_handle != 0, $sformatf("trace file %s can't be written", trace));
            if (trace_handle != 0)
                $fdisplay(trace_handle, "# Written by etalon_tb +case=train from %s at %.1f ps: index state tap1 tap2 tap3 lvl",
                          path, best_phase);
        end
        trace_index = 0;
        bring_up(7, 256, 64, to_ready);
        if (trace_handle != 0) begin
            $fclose(trace_handle);
            trace_handle = 0;
        end
        check(to_ready >= 0, "ready not reached at the chosen phase");
        reg_read_word(A_UPDATES, updates);
        read_codes(codes);
        linked = 1'b0;
        eye    = eye_with(codes);

        handle = $fopen(out, "w");
        check(handle != 0, $sformatf("output file %s can't be written", out));
        if (handle != 0) begin
            $fdisplay(handle, "# Written by etalon_tb +case=train from %s; tap2, tap3 and trims are signed integers", path);
            $fdisplay(handle, "tap1 = %0d", codes[0]);
            $fdisplay(handle, "tap2 = %0d", codes[1]);
            $fdisplay(handle, "tap3 = %0d", codes[2]);
            $fdisplay(handle, "trim_e = %0d", codes[3]);
            $fdisplay(handle, "trim_o = %0d", codes[4]);
            $fdisplay(handle, "trim_x = %0d", codes[5]);
            $fdisplay(handle, "lvl = %0d", codes[6]);
            $fdisplay(handle, "phase_ps = %.3f", best_phase);
            $fdisplay(handle, "eye_mv = %.3f", eye);
            $fdisplay(handle, "heye_ui = %.4f", model_heye_ui());
            $fdisplay(handle, "log10_ber_19db = %.3f", model_log10_ber_19db());
            $fdisplay(handle, "updates = %0d", updates);
            $fclose(handle);
        end
        end_case($sformatf("phase %.1f ps, eye %.1f mV, taps %0d %0d %0d, lvl %0d",
                           best_phase, eye, codes[0], codes[1], codes[2], codes[6]));
    endtask

    // ---- Run -------------------------------------------------------------------

    initial begin
        string which, cases_dir, params, out, trace;
        string corners[3];
        corners = '{"tt", "ss", "ff"};
        if (!$value$plusargs("case=%s", which)) which = "all";
        if (!$value$plusargs("cases=%s", cases_dir)) cases_dir = "tests/cases";

        if (which == "train") begin
            if (!$value$plusargs("params=%s", params)) params = "";
            if (!$value$plusargs("out=%s", out)) out = "";
            if (!$value$plusargs("trace=%s", trace)) trace = "";
            if (params == "" || out == "") begin
                $display("  train needs +params=FILE and +out=FILE");
                failures++;
            end else begin
                train(params, out, trace);
            end
        end else begin
            foreach (corners[index]) begin
                string path;
                bit    opened;
                path = {cases_dir, "/model_", corners[index], ".params"};
                if (which != "all" && which != "bringup" && index != 0) continue;
                open_corner(path, corners[index], opened);
                if (!opened) begin
                    failures++;
                    $display("  model parameter file %s refused", path);
                    continue;
                end
                if (which == "all" || which == "bringup") begin
                    case_bring_up(corners[index], 7);
                    case_bring_up(corners[index], 15);
                end
                if (index == 0) begin
                    if (which == "all" || which == "cal_fail") begin
                        case_cal_fail(0, 120.0, F_CAL_E);
                        case_cal_fail(2, -130.0, F_CAL_X);
                    end
                    if (which == "all" || which == "bias_low")   case_bias_low();
                    if (which == "all" || which == "settle")     case_settle();
                    if (which == "all" || which == "data_early") case_data_early();
                    if (which == "all" || which == "data_late")  case_data_late();
                    if (which == "all" || which == "data_none")  case_data_none();
                    if (which == "all" || which == "burst")      case_burst();
                    if (which == "all" || which == "lock_zero")  case_lock_zero();
                    if (which == "all" || which == "level_dead") case_level_dead();
                    if (which == "all" || which == "override")   case_override();
                end
            end
        end

        linked = 1'b0;
        if (corner_now != "") model_close();
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
