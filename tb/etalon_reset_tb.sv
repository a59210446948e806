// ----------------------------------------------------------------------------
// etalon_reset_tb.sv  Icarus reset test of the logic with unknown inputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module etalon_reset_tb;

    reg         wck = 1'b0;
    reg         rst_n = 1'bx;
    reg         bias_ok = 1'bx;
    reg  [15:0] d = 16'bx;
    reg  [7:0]  e = 8'bx;
    reg  [3:0]  reg_addr = 4'bx;
    reg         reg_write = 1'bx;
    reg  [15:0] reg_wdata = 16'bx;

    wire [4:0]  tap1, tap2, tap3, lvl;
    wire [5:0]  trim_e, trim_o, trim_x;
    wire [31:0] word;
    wire        word_strobe;
    wire [15:0] reg_rdata;
    wire        ready, failed;

    always #2.6667 wck = !wck;

    etalon_ctrl dut (.*);

    wire [104:0] outputs = {tap1, tap2, tap3, trim_e, trim_o, trim_x, lvl,
                            word, word_strobe, reg_rdata, ready, failed};

    reg [104:0] unknown = 105'd0;
    integer     failures = 0;
    integer     x_outputs;
    integer     seed = 11;

    task sample_outputs;
        integer bit_index;
        begin
            for (bit_index = 0; bit_index < 105; bit_index = bit_index + 1)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                    unknown[bit_index] = 1'b1;
        end
    endtask

    task expect_reset_values(input [8*24-1:0] when);
        begin
            if (outputs !== 105'd0) begin
                failures = failures + 1;
                $display("  check failed: outputs not at reset values %0s", when);
            end
        end
    endtask

    initial begin
        // ---- Reset with every input unknown --------------------------------------
        #1.3 rst_n = 1'b0;
        repeat (6) @(posedge wck);
        @(negedge wck);
        sample_outputs;
        expect_reset_values("in reset");

        // ---- Release with known inputs -------------------------------------------
        rst_n     = 1'b1;
        bias_ok   = 1'b0;
        reg_write = 1'b0;
        reg_addr  = 4'h0;
        reg_wdata = 16'h0;
        repeat (400) begin
            @(negedge wck);
            sample_outputs;
            d        = $random(seed);
            e        = $random(seed);
            reg_addr = reg_addr + 4'h1;
        end

        // a few register writes, then bias_ok
        @(negedge wck);
        reg_addr  = 4'hC;
        reg_wdata = 16'd32;
        reg_write = 1'b1;
        @(negedge wck);
        reg_write = 1'b0;
        bias_ok   = 1'b1;
        repeat (2000) begin
            @(negedge wck);
            sample_outputs;
            d        = $random(seed);
            e        = $random(seed);
            reg_addr = reg_addr + 4'h1;
        end

        // ---- Asynchronous assertion between edges --------------------------------
        @(posedge wck);
        #1.0 rst_n = 1'b0;
        #0.5 expect_reset_values("0.5 ns after reset");
        sample_outputs;
        repeat (4) @(posedge wck);

        x_outputs = 0;
        begin : count
            integer bit_index;
            for (bit_index = 0; bit_index < 105; bit_index = bit_index + 1)
                if (unknown[bit_index]) x_outputs = x_outputs + 1;
        end
        if (x_outputs != 0) failures = failures + 1;
        $display("x_outputs = %0d", x_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
