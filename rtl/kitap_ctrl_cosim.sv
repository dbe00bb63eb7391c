// -----------------------------------------------------------------------------
// kitap_ctrl_cosim.sv : kitap_ctrl behind d_cosim vectors
// -----------------------------------------------------------------------------

// ngspice's Verilator shim orders ports as Verilator's header does and
// reads a port bit by bit with an int shift, so the inputs are one vector
// and the outputs are three vectors of 25 bits, all of one width class.
// The build prints the order that the shim took (cosim_ports.txt).
module kitap_ctrl_cosim (
    input  logic [11:0] inputs,
    output logic [24:0] outputs_high,
    output logic [24:0] outputs_middle,
    output logic [24:0] outputs_low
);

    logic [63:0] therm;
    logic        neg_a;
    logic        neg_b;
    logic [7:0]  code;
    logic        locked;

    kitap_ctrl ctrl (
        .pi_clk    (inputs[0]),
        .rst_n     (inputs[1]),
        .load      (inputs[2]),
        .late      (inputs[3]),
        .load_code (inputs[11:4]),
        .therm     (therm),
        .neg_a     (neg_a),
        .neg_b     (neg_b),
        .code      (code),
        .locked    (locked)
    );

    assign {outputs_high, outputs_middle, outputs_low} = {locked, code, neg_b, neg_a, therm};

endmodule
