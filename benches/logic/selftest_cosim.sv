// ==============================================================================
// selftest_cosim.sv  counter wrapped for d_cosim under Icarus
// ==============================================================================

`timescale 1ps / 1ps

// d_cosim maps ports in declaration order and each vector MSB first. The gated
// clock is brought out on a port of its own so that the bench can see it stop.
module selftest_cosim (
    input  logic [3:0]  inputs,
    output logic [31:0] counts,
    output logic        gated_clock
);

    selftest counter (
        .carrier        (inputs[0]),
        .fmi            (inputs[1]),
        .test_en        (inputs[2]),
        .clear          (inputs[3]),
        .pauses         (counts[31:24]),
        .width_last     (counts[23:16]),
        .width_shortest (counts[15:8]),
        .width_longest  (counts[7:0])
    );

    assign gated_clock = counter.clock;

endmodule
