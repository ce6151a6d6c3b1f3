`timescale 1ns/1ps

// d_cosim wrapper for vco_cal. One vector each way keeps the pin order fixed,
// whatever the simulator does to port order. The first d_cosim pin of a vector
// is its MSB:
//   inputs,  first to last: clk rst_n cal_en div manual band_in[3] .. band_in[0]
//   outputs, first to last: band[3] .. band[0] done busy count[7] .. count[0] window fault

module vco_cal_cosim (
    input  logic [8:0]  inputs,
    output logic [15:0] outputs
);

    vco_cal calibration (
        .clk     (inputs[8]),
        .rst_n   (inputs[7]),
        .cal_en  (inputs[6]),
        .div     (inputs[5]),
        .manual  (inputs[4]),
        .band_in (inputs[3:0]),
        .band    (outputs[15:12]),
        .done    (outputs[11]),
        .busy    (outputs[10]),
        .count   (outputs[9:2]),
        .fault   (outputs[0])
    );

    // Benches time their frequency reading against the count window, which
    // is not a port of vco_cal, so it is taken from inside the instance.
    assign outputs[1] = calibration.window;

endmodule
