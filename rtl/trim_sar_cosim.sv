// ---------------------------------------------------------------------------
// trim_sar_cosim.sv
// trim_sar with packed ports for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  wire  [2:0] in_vector,   // {rst_n, comp, clk}
    output logic [9:0] out_vector   // {trim[6:0], loop_open, fire, done}
);

    logic [2:0] held;

    // adc_bridge reports x between in_low and in_high, and Icarus counts both
    // 0->x and x->1 as a posedge. Each input keeps its last known level while
    // it is x, which also gives the bridge thresholds their hysteresis.
    for (genvar index = 0; index < 3; index++) begin : gen_hold
        always @(in_vector[index]) begin
            if (in_vector[index] === 1'b0 || in_vector[index] === 1'b1)
                held[index] = in_vector[index];
        end
    end

    trim_sar search (
        .clk       (held[0]),
        .rst_n     (held[2]),
        .comp      (held[1]),
        .trim      (out_vector[9:3]),
        .loop_open (out_vector[2]),
        .fire      (out_vector[1]),
        .done      (out_vector[0])
    );

endmodule
