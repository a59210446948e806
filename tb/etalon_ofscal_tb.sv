// ----------------------------------------------------------------------------
// etalon_ofscal_tb.sv  Trim search around a latch with hysteresis
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module etalon_ofscal_tb;

    reg               wck = 1'b0;
    reg               rst_n = 1'b0;
    reg               clear = 1'b0;
    reg               start = 1'b0;
    reg  [7:0]        sample = 8'd0;
    wire signed [5:0] code;
    wire              done, fail;

    always #2.6667 wck = !wck;

    etalon_ofscal dut (
        .wck   (wck),
        .rst_n (rst_n),
        .clear (clear),
        .start (start),
        .sample(sample),
        .code  (code),
        .done  (done),
        .fail  (fail)
    );

    // ---- Latch ---------------------------------------------------------------

    // The summing node is the offset plus the trim, code 1 raising it by one
    // step. The decision threshold sits half the band below the middle after a
    // 1 and half the band above it after a 0, as L1 kickback leaves it.
    real offset_mv = 0.0;
    real band_mv   = 0.0;
    real step_mv   = 5.0;
    reg  previous  = 1'b0;

    function real node_mv(input integer trim);
        node_mv = offset_mv + step_mv * trim;
    endfunction

    always @(posedge wck) begin : latch
        integer slot;
        reg     decision;
        reg [7:0] word;
        for (slot = 0; slot < 8; slot = slot + 1) begin
            decision = node_mv(code) > (previous ? -band_mv / 2.0 : band_mv / 2.0);
            word[slot] = decision;
            previous = decision;
        end
        sample <= word;
    end

    // ---- Checks --------------------------------------------------------------

    integer failures = 0;
    integer cases    = 0;
    integer case_failures;

    task end_case(input string name, input string detail);
        begin
            cases = cases + 1;
            $display("case %-18s %s  %s", name, (case_failures == 0) ? "pass" : "FAIL", detail);
        end
    endtask

    task check(input reg ok, input string what);
        if (!ok) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  check failed: %0s", what);
        end
    endtask

    task search(input real offset, input real band, output integer trim, output reg flagged);
        integer waited;
        begin
            offset_mv = offset;
            band_mv   = band;
            @(negedge wck) start = 1'b1;
            @(negedge wck) start = 1'b0;
            waited = 0;
            while (!done && waited < 5000) begin
                @(negedge wck);
                waited = waited + 1;
            end
            check(done, "search did not finish in 5000 cycles");
            trim    = code;
            flagged = fail;
        end
    endtask

    // One worked case each way: band 8 mV, step 5 mV, offset 13 mV. The walk
    // turns at -4 (node -7 mV, below -4), comes back at -1 (node 8 mV, above
    // 4) and ends at -2, the middle code nearer the return.
    task worked_case(input real offset, input integer expected);
        integer trim;
        reg     flagged;
        begin
            case_failures = 0;
            search(offset, 8.0, trim, flagged);
            check(trim == expected, "worked case ended on another code");
            check(!flagged, "worked case flagged");
            end_case((offset > 0) ? "ofscal_worked_pos" : "ofscal_worked_neg",
                     $sformatf("offset %.1f mV, band 8 mV, trim %0d against %0d", offset, trim, expected));
        end
    endtask

    // Over the whole trim range the final node must sit within one step of
    // the middle of the band, so neither threshold is more than half the
    // band and one step away.
    task sweep(input real band);
        real    offset, node, worst;
        integer trim;
        reg     flagged;
        begin
            case_failures = 0;
            worst = 0.0;
            for (offset = -140.0; offset <= 140.0; offset = offset + 1.3) begin
                search(offset, band, trim, flagged);
                node = node_mv(trim);
                if (node < 0.0) node = -node;
                if (node > worst) worst = node;
                check(!flagged, "sweep flagged an offset inside the range");
                check(node <= step_mv + 0.01, "sweep left the node more than a step from the middle");
            end
            end_case($sformatf("ofscal_band_%0d", $rtoi(band)),
                     $sformatf("offsets -140 to 140 mV, worst node %.2f mV from the middle", worst));
        end
    endtask

    task flag_case(input string name, input real offset, input real band, input integer expected);
        integer trim;
        reg     flagged;
        begin
            case_failures = 0;
            previous = 1'b0;
            search(offset, band, trim, flagged);
            check(flagged, "calibration that can't succeed was not flagged");
            check(trim == expected, "flagged search ended on another code");
            end_case(name, $sformatf("offset %.0f mV, band %.0f mV, trim %0d", offset, band, trim));
        end
    endtask

    initial begin
        repeat (3) @(negedge wck);
        rst_n = 1'b1;
        repeat (3) @(negedge wck);

        worked_case(13.0, -2);
        worked_case(-13.0, 2);
        sweep(0.0);
        sweep(8.0);
        sweep(14.0);

        // offset past the range: one-sided at the last code
        flag_case("ofscal_past_range", 200.0, 8.0, -31);

        // A band of 300 mV and 10 mV of offset: the walk turns at 29 (node
        // 155 mV, above 150 mV) and reaches -31 (node -145 mV) without coming
        // back under -150 mV, so it ends flagged on the middle code, -1.
        flag_case("ofscal_wide_band", 10.0, 300.0, -1);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
