`timescale 1ns / 1ps

// ngspice's d_cosim sees one input and one output vector, element 0 first.
module cal_cosim (
    input  logic [0:10] digital_in,  // clk reset_n cal_start load code_in[4:0] bias_ok decision
    output logic [0:8]  digital_out  // code[4:0] cal integrate strobe cal_done
);

  hebrailamp_calibration calibration (
      .clk      (digital_in[0]),
      .reset_n  (digital_in[1]),
      .cal_start(digital_in[2]),
      .load     (digital_in[3]),
      .code_in  (digital_in[4:8]),
      .bias_ok  (digital_in[9]),
      .decision (digital_in[10]),
      .code     (digital_out[0:4]),
      .cal      (digital_out[5]),
      .integrate(digital_out[6]),
      .strobe   (digital_out[7]),
      .cal_done (digital_out[8])
  );

endmodule
