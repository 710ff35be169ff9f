// d_cosim wrapper of amalf_ctrl for ngspice (Icarus Verilog through ivlng).
// ivlng maps the d_cosim instance's nodes onto the top module's ports in order and
// each vector MSB first, so the wrapper has exactly one input and one output vector:
// the first node of each SPICE vector is the MSB below.
//   din  [17:0] = {clk, rst_n, az, reg_dis, trim_start, code_load, code_in[9:0], cmp1, cmp2}
//   dout [24:0] = {smp, reg_dis_q, cal1, cal2, d1[4:0], d2[4:0], trim_done, code_out[9:0]}
// Build: make -C logic cosim  (build/logic/amalf_ctrl_cosim.vvp)

`timescale 1ns / 1ps

module amalf_ctrl_cosim #(
    parameter CYCLES_PER_BIT = 16,
    parameter SETTLE_CYCLES  = 40
) (
    input  wire [17:0] din,
    output wire [24:0] dout
);

  wire       smp, reg_dis_q, cal1, cal2, trim_done;
  wire [4:0] d1, d2;
  wire [9:0] code_out;

  amalf_ctrl #(
      .CYCLES_PER_BIT(CYCLES_PER_BIT),
      .SETTLE_CYCLES (SETTLE_CYCLES)
  ) u_ctrl (
      .clk       (din[17]),
      .rst_n     (din[16]),
      .az        (din[15]),
      .reg_dis   (din[14]),
      .trim_start(din[13]),
      .code_load (din[12]),
      .code_in   (din[11:2]),
      .cmp1      (din[1]),
      .cmp2      (din[0]),
      .smp       (smp),
      .reg_dis_q (reg_dis_q),
      .cal1      (cal1),
      .cal2      (cal2),
      .d1        (d1),
      .d2        (d2),
      .trim_done (trim_done),
      .code_out  (code_out)
  );

  assign dout = {smp, reg_dis_q, cal1, cal2, d1, d2, trim_done, code_out};

endmodule
