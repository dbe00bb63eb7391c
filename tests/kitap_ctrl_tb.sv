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
    logic [6:0]  coarse_select;
    logic [7:0]  fine_select;
    logic        neg_a;
    logic        neg_b;
    logic [7:0]  code;
    logic        locked;

    logic [7:0] decoded [10] = '{8'd0, 8'd1, 8'd63, 8'd64, 8'd65, 8'd127, 8'd128, 8'd191, 8'd192, 8'd255};
    logic [7:0] swaps [4] = '{8'd63, 8'd127, 8'd191, 8'd255};
    int         decoded_pair [2] = '{0, 1};
    real        lock_positions [8] = '{40.1, 40.3, 40.5, 40.7, 40.9, 71.2, 130.6, 255.4};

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

    // units on the quadrature channel, 8 a coarse segment and 1 a fine one
    function automatic int selected_units();
        return 8 * $countones(coarse_select) + $countones(fine_select);
    endfunction

    // both selects thermometer-coded from bit 0, and the fine segments in
    // use only while fewer than 7 coarse segments leave room below 8
    function automatic bit segments_ordered();
        int coarse = $countones(coarse_select);
        int fine   = $countones(fine_select);
        return coarse_select == 7'((1 << coarse) - 1) && fine_select == 8'((1 << fine) - 1)
               && (coarse == 7 || fine < 8);
    endfunction

    task automatic check_decoding(input logic [7:0] value);
        check(code == value, $sformatf("load %0d", value));
        check(selected_units() == quadrature_units(value), $sformatf("units at %0d", value));
        check(segments_ordered(), $sformatf("segment order at %0d", value));
        check(neg_a == (value[7] ^ value[6]) && neg_b == value[7], $sformatf("signs at %0d", value));
    endtask

    // circular distance of a code from a lock position, -128 to +128
    function automatic real offset_from(input logic [7:0] value, input real lock_position);
        real offset = real'(value) - lock_position;
        while (offset >= 128.0) offset -= 256.0;
        while (offset < -128.0) offset += 256.0;
        return offset;
    endfunction

    // Loop with the two-cycle latency: the slicer samples the tone with the
    // code in force at an edge, and the integrator acts on that decision at
    // the next edge. A code above the lock position is late.
    task automatic tone_loop(input real lock_position, input int cycles, output int first_fine,
                             output real fine_offset, output real mean_offset);
        logic decision = 1'b0;
        real  sum = 0.0;
        first_fine = -1;
        fine_offset = 0.0;
        for (int count = 0; count < cycles; count++) begin
            late = decision;
            decision = offset_from(code, lock_position) > 0.0;
            @(posedge pi_clk);
            #1;
            if (first_fine < 0 && dut.fine) begin
                first_fine = count;
                fine_offset = offset_from(code, lock_position);
            end
            if (count >= cycles - 32)
                sum += offset_from(code, lock_position);
        end
        mean_offset = sum / 32.0;
    endtask

    // =========================================================================
    // Sequences
    // =========================================================================

    initial begin
        int start;

        // reset: every output known
        #12;
        check((^{coarse_select, fine_select, neg_a, neg_b, code, locked}) !== 1'bx, "outputs known in reset");
        check(code == 0 && coarse_select == 0 && fine_select == 0 && !neg_a && !neg_b, "reset code 0");
        rst_n = 1'b1;

        // decoder at the quadrant edges
        for (int index = 0; index < 10; index++) begin
            logic [7:0] value;
            value = decoded[index];
            preset(value);
            check_decoding(value);
        end

        // every coarse transition, up and back, in quadrants 0 and 1
        for (int units = 7; units < 64; units += 8) begin
            foreach (decoded_pair[side]) begin
                logic [7:0] below;
                logic [7:0] above;
                below = 8'(units);
                above = 8'(units + 1);
                if (side == 1) begin
                    below = 8'(128 - units - 1);
                    above = 8'(128 - units);
                end
                preset(below);
                check_decoding(below);
                preset(above);
                check_decoding(above);
                preset(below);
                check_decoding(below);
            end
        end

        // quadrant swaps, one step each way
        foreach (swaps[index]) begin
            preset(swaps[index]);
            check_decoding(swaps[index]);
            preset(swaps[index] + 8'd1);
            check_decoding(swaps[index] + 8'd1);
            preset(swaps[index]);
            check_decoding(swaps[index]);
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

        // gear shift: fine steps start near the lock from presets 8 codes
        // either side, and a 32-cycle average then sits on it
        foreach (lock_positions[index]) begin
            for (int offset = -8; offset <= 8; offset += 2) begin
                int  first_fine;
                real fine_offset;
                real mean_offset;
                real lock_position;
                lock_position = lock_positions[index];
                preset(8'($rtoi(lock_position) + offset));
                tone_loop(lock_position, 48, first_fine, fine_offset, mean_offset);
                $display("tone at %5.1f, preset %+0d: fine from cycle %0d at %+5.2f LSB, mean %+5.2f LSB",
                         lock_position, offset, first_fine, fine_offset, mean_offset);
                check(first_fine >= 0 && first_fine <= 12,
                      $sformatf("fine steps by cycle 12 (tone %.1f, preset %+0d)", lock_position, offset));
                check(fine_offset >= -1.5 && fine_offset <= 1.5,
                      $sformatf("fine steps start within 1.5 LSB (tone %.1f, preset %+0d)", lock_position, offset));
                check(mean_offset >= -1.0 && mean_offset <= 1.0,
                      $sformatf("mean within 1 LSB (tone %.1f, preset %+0d)", lock_position, offset));
            end
        end

        // acquisition from 110 codes away, as the acquire bench starts
        begin
            int  first_fine;
            real fine_offset;
            real mean_offset;
            preset(8'd150);
            tone_loop(40.4, 120, first_fine, fine_offset, mean_offset);
            $display("tone at  40.4, preset +110: fine from cycle %0d at %+5.2f LSB, mean %+5.2f LSB",
                     first_fine, fine_offset, mean_offset);
            check(first_fine >= 50 && first_fine <= 64, "acquisition reaches fine steps by cycle 64");
            check(mean_offset >= -1.0 && mean_offset <= 1.0, "acquisition mean within 1 LSB");
        end

        $display("kitap_ctrl_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
