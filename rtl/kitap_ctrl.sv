// -----------------------------------------------------------------------------
// kitap_ctrl.sv : phase integrator and interpolator decoder
// -----------------------------------------------------------------------------

module kitap_ctrl (
    input  logic        pi_clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        late,
    input  logic [7:0]  load_code,
    output logic [6:0]  coarse_select,
    output logic [7:0]  fine_select,
    output logic        neg_a,
    output logic        neg_b,
    output logic [7:0]  code,
    output logic        locked
);

    // =========================================================================
    // Steps, in eighths of an LSB
    // =========================================================================

    localparam logic [10:0] COARSE_STEP = 11'd16;
    localparam logic [10:0] FINE_STEP   = 11'd2;
    localparam int          REVERSALS   = 3;
    localparam int          RUN_LIMIT   = 32;
    localparam int          LOCK_CYCLES = 64;

    logic [10:0] accumulator;
    logic [10:0] accumulator_next;
    logic [10:0] turn;
    logic [10:0] centre;
    logic [1:0]  reversals;
    logic        fine;
    logic        last_late;
    logic        primed;
    logic [4:0]  run_length;
    logic [6:0]  fine_cycles;
    logic [7:0]  code_next;
    logic        long_run;

    // =========================================================================
    // Integrator
    // =========================================================================

    // The coarse limit cycle spans about 6 codes with the two-cycle latency.
    // Fine steps therefore start from the centre of the last two turning
    // points, not from wherever the third reversal left the code.
    logic        shift_gear;
    logic [10:0] span;

    assign shift_gear = primed && !fine && (late != last_late) && (reversals == 2'(REVERSALS - 1));
    assign span       = turn - accumulator;
    assign centre     = accumulator + {span[10], span[10:1]};

    // late means the clock rose after the tone's crossing: lower the code
    always_comb begin
        if (load)
            accumulator_next = {load_code, 3'b000};
        else if (shift_gear)
            accumulator_next = centre;
        else if (late)
            accumulator_next = accumulator - (fine ? FINE_STEP : COARSE_STEP);
        else
            accumulator_next = accumulator + (fine ? FINE_STEP : COARSE_STEP);
    end

    assign code_next = accumulator_next[10:3];

    // A run of equal decisions in fine steps means the tone has moved away
    // (it arrived late, or noise gave three early reversals): go back to
    // coarse steps and drop the lock flag.
    assign long_run = fine && (late == last_late) && (run_length == 5'(RUN_LIMIT - 2));

    always_ff @(posedge pi_clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            turn        <= '0;
            reversals   <= '0;
            fine        <= 1'b0;
            last_late   <= 1'b0;
            primed      <= 1'b0;
            run_length  <= '0;
            fine_cycles <= '0;
            locked      <= 1'b0;
        end else begin
            accumulator <= accumulator_next;
            last_late   <= late;

            if (load || long_run) begin
                primed      <= !load;
                reversals   <= '0;
                fine        <= 1'b0;
                run_length  <= '0;
                fine_cycles <= '0;
                locked      <= 1'b0;
            end else begin
                primed <= 1'b1;
                if (late != last_late)
                    run_length <= '0;
                else if (run_length != '1)
                    run_length <= run_length + 5'd1;

                if (primed && !fine && late != last_late) begin
                    turn <= accumulator;
                    if (reversals == 2'(REVERSALS - 1))
                        fine <= 1'b1;
                    else
                        reversals <= reversals + 2'd1;
                end

                if (fine && !locked) begin
                    if (fine_cycles == 7'(LOCK_CYCLES - 1))
                        locked <= 1'b1;
                    else
                        fine_cycles <= fine_cycles + 7'd1;
                end
            end
        end
    end

    // =========================================================================
    // Decoder, registered so the array sees no decoding glitch
    // =========================================================================

    // n_Q = 8 a + b, with a coarse segments of 8 cells (at most 7) and b
    // fine segments of one cell (0 to 8) on the quadrature channel

    logic [1:0] quadrant;
    logic [5:0] fraction;
    logic [6:0] quadrature_units;
    logic [2:0] coarse_count;
    logic [3:0] fine_count;

    assign quadrant         = code_next[7:6];
    assign fraction         = code_next[5:0];
    assign quadrature_units = quadrant[0] ? 7'd64 - 7'(fraction) : 7'(fraction);
    assign coarse_count     = (quadrature_units == 7'd64) ? 3'd7 : quadrature_units[5:3];
    assign fine_count       = 4'(quadrature_units - {1'b0, coarse_count, 3'b000});

    always_ff @(posedge pi_clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= '0;
            coarse_select <= '0;
            fine_select   <= '0;
            neg_a         <= 1'b0;
            neg_b         <= 1'b0;
        end else begin
            code  <= code_next;
            neg_a <= quadrant[1] ^ quadrant[0];
            neg_b <= quadrant[1];
            for (int segment = 0; segment < 7; segment++)
                coarse_select[segment] <= (3'(segment) < coarse_count);
            for (int segment = 0; segment < 8; segment++)
                fine_select[segment] <= (4'(segment) < fine_count);
        end
    end

endmodule
