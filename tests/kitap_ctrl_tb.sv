// -----------------------------------------------------------------------------
// kitap_ctrl_tb.sv : self-checking bench of the integrator and decoder
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module kitap_ctrl_tb;

    logic        pi_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic        late = 1'b0;
    logic [7:0]  load_code = 8'd0;
    logic [63:0] therm;
    logic        neg_a;
    logic        neg_b;
    logic [7:0]  code;
    logic        locked;

    logic [7:0] decoded [10] = '{8'd0, 8'd1, 8'd63, 8'd64, 8'd65, 8'd127, 8'd128, 8'd191, 8'd192, 8'd255};

    int checks = 0;
    int failures = 0;

    kitap_ctrl dut (.*);

    always #5 pi_clk = ~pi_clk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s (code %0d, locked %0b)", $time, what, code, locked);
        end
    endtask

    // decision applied before a rising edge, read back after it
    task automatic cycle(input logic decision);
        late = decision;
        @(posedge pi_clk);
        #1;
    endtask

    task automatic preset(input logic [7:0] value);
        load = 1'b1;
        load_code = value;
        @(posedge pi_clk);
        #1;
        load = 1'b0;
    endtask

    function automatic int quadrature_units(input logic [7:0] value);
        return value[6] ? 64 - int'(value[5:0]) : int'(value[5:0]);
    endfunction

    // =========================================================================
    // Sequences
    // =========================================================================

    initial begin
        int start;

        // reset: every output known
        #12;
        check((^{therm, neg_a, neg_b, code, locked}) !== 1'bx, "outputs known in reset");
        check(code == 0 && therm == 0 && !neg_a && !neg_b, "reset code 0");
        rst_n = 1'b1;

        // decoder at the quadrant edges
        for (int index = 0; index < 10; index++) begin
            logic [7:0] value;
            value = decoded[index];
            preset(value);
            check(code == value, $sformatf("load %0d", value));
            check($countones(therm) == quadrature_units(value), $sformatf("units at %0d", value));
            check(therm == (64'(1) << quadrature_units(value)) - 1 || quadrature_units(value) == 64,
                  $sformatf("thermometer order at %0d", value));
            check(neg_a == (value[7] ^ value[6]) && neg_b == value[7], $sformatf("signs at %0d", value));
        end

        // coarse steps: early raises, late lowers, and 255 wraps to 1
        preset(8'd100);
        cycle(1'b0);
        check(code == 102, "early raises by 2");
        cycle(1'b0);
        cycle(1'b1);
        check(code == 102, "late lowers by 2");
        preset(8'd254);
        cycle(1'b0);
        check(code == 0, "254 wraps to 0");

        // fine steps after three reversals
        preset(8'd40);
        cycle(1'b0);
        cycle(1'b1);
        cycle(1'b0);
        cycle(1'b1);
        start = code;
        repeat (8) cycle(1'b0);
        check(code == start + 2, "a quarter LSB a cycle after three reversals");

        // lock after 64 fine cycles of dither
        repeat (70) begin
            cycle(1'b0);
            cycle(1'b1);
        end
        check(locked, "locked after 64 fine cycles");

        // a tone that moves away: 32 equal decisions restore coarse steps
        repeat (31) cycle(1'b0);
        check(locked, "still locked after 31 equal decisions");
        cycle(1'b0);
        check(!locked, "lock cleared after 32 equal decisions");
        start = code;
        cycle(1'b0);
        check(code == start + 2, "coarse steps restored");

        // load clears the lock and the gear
        preset(8'd10);
        check(!locked, "load clears lock");
        cycle(1'b0);
        check(code == 12, "coarse after load");

        $display("kitap_ctrl_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
