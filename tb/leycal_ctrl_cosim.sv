// ---------------------------------------------------------------------------
// leycal_ctrl_cosim.sv         trim logic with one input and one output vector
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps vector bits in order, MSB first, onto its bracketed ports.
module leycal_ctrl_cosim (
    input  logic [7:0]  pins_in,
    output logic [22:0] pins_out
);

    logic [9:0] decc;
    logic [4:0] gain;
    logic       ph1a, ph1, ph1d, ph2, exc, stb, srch, done;

    leycal_ctrl ctrl (
        .clk      (pins_in[7]),
        .rst_n    (pins_in[6]),
        .cmp      (pins_in[5]),
        .gain_pin (pins_in[4:0]),
        .ph1a, .ph1, .ph1d, .ph2, .exc, .stb,
        .decc, .gain, .srch, .done
    );

    assign pins_out = {ph1a, ph1, ph1d, ph2, exc, stb, srch, done, decc, gain};

endmodule
