// Testbench of the trim controller's RTL against the behavioural amalf_ana, in Icarus.

`timescale 1ns / 1ps

module tb_amalf_beh;

  localparam real TCLK_NS = 1.0e9 / 32768.0;
  localparam real EA1_OFFSET_MV = 1.3;
  localparam real EA2_OFFSET_MV = -2.1;

  // typical figures of doc/datasheet.md, and the signal gain of doc/notes/buf.md
  localparam real STEP_MV = 0.496;
  localparam real RESIDUAL_MV = 0.11;
  localparam real DRIFT_MV = -0.59;  // 10 ms to 1 s of hold
  localparam real DRIFT_DIS_MV = 16.0;
  localparam real SIGNAL_GAIN = 0.62;
  localparam int TRIM_CYCLES = 213;

  logic clk = 1'b0, clk_on = 1'b1;
  logic rst_n = 1'b0, az = 1'b0, reg_dis = 1'b0, trim_start = 1'b0, code_load = 1'b0;
  logic [9:0] code_in = '0;
  wire smp, reg_dis_q, cal1, cal2, trim_done, cmp1, cmp2;
  wire [4:0] d1, d2;
  wire [9:0] code_out;
  real vdd = 3.3, vddd = 1.2, vss = 0.0, vref = 1.5, vin = 1.6;
  real out;

  amalf_ctrl ctrl (
      .clk(clk),
      .rst_n(rst_n),
      .az(az),
      .reg_dis(reg_dis),
      .trim_start(trim_start),
      .code_load(code_load),
      .code_in(code_in),
      .cmp1(cmp1),
      .cmp2(cmp2),
      .smp(smp),
      .reg_dis_q(reg_dis_q),
      .cal1(cal1),
      .cal2(cal2),
      .d1(d1),
      .d2(d2),
      .trim_done(trim_done),
      .code_out(code_out)
  );

  amalf_ana_beh #(
      .EA1_OFFSET_MV(EA1_OFFSET_MV),
      .EA2_OFFSET_MV(EA2_OFFSET_MV)
  ) ana (
      .VDD(vdd),
      .VDDD(vddd),
      .VSS(vss),
      .VIN(vin),
      .VREF(vref),
      .OUT(out),
      .SMP(smp),
      .REG_DIS(reg_dis_q),
      .CAL1(cal1),
      .CAL2(cal2),
      .D1_0(d1[0]),
      .D1_1(d1[1]),
      .D1_2(d1[2]),
      .D1_3(d1[3]),
      .D1_4(d1[4]),
      .D2_0(d2[0]),
      .D2_1(d2[1]),
      .D2_2(d2[2]),
      .D2_3(d2[3]),
      .D2_4(d2[4]),
      .CMP1(cmp1),
      .CMP2(cmp2)
  );

  always #(TCLK_NS / 2) if (clk_on) clk = ~clk;

  integer checks = 0, failures = 0;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL at %0.3f ms: %s", $realtime * 1e-6, what);
    end
  endtask

  function automatic real mag(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic int nearest_code(input real offset_mv);
    int best = 0;
    for (int k = 1; k < 32; k++)
      if (mag(offset_mv + (k - 15.5) * STEP_MV) < mag(offset_mv + (best - 15.5) * STEP_MV)) best = k;
    return best;
  endfunction

  function automatic real level_mv();
    return (out - vref) * 1e3;
  endfunction

  // phase rules, all the time
  always @(cal1 or cal2 or smp) begin
    if (cal1 === 1'b1 && cal2 === 1'b1) check(0, "cal1 and cal2 both high");
    if ((cal1 === 1'b1 || cal2 === 1'b1) && smp !== 1'b1) check(0, "cal high while SMP is low");
  end

  realtime smp_rise, smp_fall, t_hold;
  int want1, want2, found1, found2;
  real level_10ms, level_end, level_before;

  initial begin
    want1 = nearest_code(EA1_OFFSET_MV);
    want2 = nearest_code(EA2_OFFSET_MV);

    // reset; no held level yet
    repeat (3) @(negedge clk);
    check(out != out, $sformatf("OUT %f V before any sample phase, not NaN", out));
    rst_n = 1'b1;

    // production trim with az low: SMP is high for exactly the trim
    @(negedge clk) trim_start = 1'b1;
    @(posedge smp) smp_rise = $realtime;
    #1 check(trim_done === 1'b0, "trim_done high at the trim's start");
    @(negedge clk) trim_start = 1'b0;
    @(posedge cal1);
    #(TCLK_NS);
    check(out == vref, $sformatf("OUT %f V under trim, not VREF", out));
    @(negedge smp) smp_fall = $realtime;
    #1;
    check(trim_done === 1'b1, "trim_done low after the trim");
    check($rtoi((smp_fall - smp_rise) / TCLK_NS + 0.5) == TRIM_CYCLES,
          $sformatf("SMP high for %.2f cycles in the trim", (smp_fall - smp_rise) / TCLK_NS));
    found1 = d1;
    found2 = d2;
    check(found1 == want1, $sformatf("D1 %0d after the trim, %0d expected", found1, want1));
    check(found2 == want2, $sformatf("D2 %0d after the trim, %0d expected", found2, want2));
    check(code_out == {d2, d1}, "code_out is not {d2, d1}");
    #(100.0e3);
    check(cmp1 === 1'b1 && cmp2 === 1'b1, $sformatf("read-back %b%b outside trim", cmp1, cmp2));

    // field power-up in a sample phase: reset to mid-scale, then the stored code
    @(negedge clk) az = 1'b1;
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    check(d1 == 16 && d2 == 16, "codes after reset are not 16");
    code_in = {want2[4:0], want1[4:0]};
    code_load = 1'b1;
    @(negedge clk) code_load = 1'b0;
    check(d1 == want1 && d2 == want2, $sformatf("codes %0d, %0d after the load", d1, d2));

    // sample, 40 cycles in all
    repeat (37) @(negedge clk);
    check(smp === 1'b1 && out == vref, "SMP low or OUT off VREF in the sample phase");
    check(reg_dis_q === 1'b0, "REG_DIS high at the end of the sample phase");

    // hold with regulation, clock stopped
    az = 1'b0;
    #1 t_hold = $realtime;
    check(smp === 1'b0, "SMP high in hold");
    repeat (3) @(negedge clk);
    clk_on = 1'b0;
    #(t_hold + 10.0e6 - $realtime) level_10ms = level_mv();
    check(mag(level_10ms - RESIDUAL_MV - DRIFT_MV * 0.01 / 0.99) < 0.002,
          $sformatf("OUT - VREF %.4f mV at 10 ms of hold", level_10ms));
    #(t_hold + 1.0e9 - $realtime) level_end = level_mv();
    check(mag(level_end - level_10ms - DRIFT_MV) < 0.002,
          $sformatf("drift %.4f mV from 10 ms to 1 s", level_end - level_10ms));
    check(smp === 1'b0 && cmp1 === 1'b1 && cmp2 === 1'b1, "SMP or the read-back moved in hold");

    // the ECG path: 1 mV at VIN
    level_before = level_mv();
    vin = vin + 1.0e-3;
    #(1.0e3);
    check(mag(level_mv() - level_before - SIGNAL_GAIN) < 0.002,
          $sformatf("OUT moved %.4f mV for 1 mV at VIN", level_mv() - level_before));
    vin = vin - 1.0e-3;

    // a sample with REG_DIS, then 100 ms of hold
    clk_on = 1'b1;
    reg_dis = 1'b1;
    @(negedge clk) az = 1'b1;
    repeat (40) @(negedge clk);
    check(reg_dis_q === 1'b1, "REG_DIS low after a sample phase with reg_dis");
    az = 1'b0;
    #1 t_hold = $realtime;
    repeat (3) @(negedge clk);
    clk_on = 1'b0;
    #(t_hold + 10.0e6 - $realtime) level_10ms = level_mv();
    #(100.0e6) level_end = level_mv();
    check(mag(level_end - level_10ms - DRIFT_DIS_MV * 0.1 / 0.99) < 0.002,
          $sformatf("drift %.4f mV over 100 ms with REG_DIS", level_end - level_10ms));

    check(ana.violations == 0, $sformatf("%0d rule violations in the model", ana.violations));
    $display("tb_amalf_beh: trim found D1 %0d, D2 %0d (nearest %0d, %0d), %0d checks, %0d failures",
             found1, found2, want1, want2, checks, failures);
    if (failures != 0) $fatal(1, "tb_amalf_beh failed");
    $finish;
  end

  initial begin
    #(3.0e9);
    $fatal(1, "tb_amalf_beh: timeout");
  end

endmodule
