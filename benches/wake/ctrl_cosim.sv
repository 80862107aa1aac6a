`timescale 1ns / 1ps

// rovphase_ctrl with one input vector and one output vector, for ngspice's d_cosim
module ctrl_cosim (
    input  logic [17:0] inputs,
    output logic [22:0] outputs
);

  rovphase_ctrl ctrl (
      .clk_ctrl (inputs[17]),
      .rst_n    (inputs[16]),
      .standby  (inputs[15]),
      .fb_cnt   (inputs[14]),
      .cmp_out  (inputs[13]),
      .reg_addr (inputs[12:9]),
      .reg_wdata(inputs[8:1]),
      .reg_we   (inputs[0]),
      .bias_en  (outputs[22]),
      .ring_en  (outputs[21]),
      .div_rst  (outputs[20]),
      .band     (outputs[19:16]),
      .preset   (outputs[15:12]),
      .hold     (outputs[11]),
      .cp_en    (outputs[10]),
      .locked   (outputs[9]),
      .cal_fail (outputs[8]),
      .reg_rdata(outputs[7:0])
  );

endmodule
