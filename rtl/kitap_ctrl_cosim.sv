// -----------------------------------------------------------------------------
// kitap_ctrl_cosim.sv : kitap_ctrl behind d_cosim vectors
// -----------------------------------------------------------------------------

// vlnggen orders ports as Verilator's header does, so the integrator sits
// behind exactly one input vector and one output vector. The build prints
// the order that the shim took (cosim_ports.txt).
module kitap_ctrl_cosim (
    input  logic [11:0] inputs,
    output logic [25:0] outputs
);

    logic [6:0] coarse_select;
    logic [7:0] fine_select;
    logic       neg_a;
    logic       neg_b;
    logic [7:0] code;
    logic       locked;

    kitap_ctrl ctrl (
        .pi_clk        (inputs[0]),
        .rst_n         (inputs[1]),
        .load          (inputs[2]),
        .late          (inputs[3]),
        .load_code     (inputs[11:4]),
        .coarse_select (coarse_select),
        .fine_select   (fine_select),
        .neg_a         (neg_a),
        .neg_b         (neg_b),
        .code          (code),
        .locked        (locked)
    );

    assign outputs = {locked, code, neg_b, neg_a, fine_select, coarse_select};

endmodule
