// Behavioural view of amalf_ana for SoC verification, never the source of a specification figure.
// Typical (tt) figures of doc/datasheet.md (runs zeroing, hold and hold_dis at 70 C, ea_trim) and of
// doc/notes/ea.md (ea_ac, ea_cmp), and the signal gain of doc/notes/buf.md, as the parameters below.
//
// While SMP is high, OUT sits at VREF. When SMP falls after a sample phase, OUT - VREF starts at the
// zeroing residual, drifts at the slope that REG_DIS selects and follows VIN's swing from the held
// level at SIGNAL_GAIN. Under CAL1 or CAL2 an EA is a comparator that trips at its model offset plus
// its code's steps and answers DECIDE_NS after a change, so the controller's SAR ends on the code
// nearest zero follower error. Outside trim the read-back is high, as the EA output sits near VREF.

`timescale 1ns / 1ps

module amalf_ana_beh #(
    parameter real EA1_OFFSET_MV  = -0.094,       // follower error at code 15.5 (ea_ac)
    parameter real EA2_OFFSET_MV  = -0.094,
    parameter real STEP_MV        = 0.496,        // trim step (ea_trim)
    parameter real RESIDUAL_MV    = 0.11,         // zeroing, a magnitude taken as positive
    parameter real DRIFT_MV_S     = -0.59 / 0.99, // hold, 10 ms to 1 s, falling (doc/drift_vs_time.png)
    parameter real DRIFT_DIS_MV_S = 16.0 / 0.99,  // hold_dis, 10 ms to 1 s, rising
    parameter real SIGNAL_GAIN    = 0.62,         // doc/notes/buf.md
    parameter real DECIDE_NS      = 10.6e3,       // ea_cmp, 0.1 mV beyond the trip
    parameter real TICK_NS        = 10.0e3        // OUT update period in hold
) (
    input  real  VDD,
    input  real  VDDD,
    input  real  VSS,
    input  real  VIN,
    input  real  VREF,
    output real  OUT,
    input  logic SMP,
    input  logic REG_DIS,
    input  logic CAL1,
    input  logic CAL2,
    input  logic D1_0,
    input  logic D1_1,
    input  logic D1_2,
    input  logic D1_3,
    input  logic D1_4,
    input  logic D2_0,
    input  logic D2_1,
    input  logic D2_2,
    input  logic D2_3,
    input  logic D2_4,
    output logic CMP1,
    output logic CMP2
);

  localparam real RANGE_V = 0.1 + 1e-9;  // +-100 mV, with room for round-off

  wire [4:0] d1 = {D1_4, D1_3, D1_2, D1_1, D1_0};
  wire [4:0] d2 = {D2_4, D2_3, D2_2, D2_1, D2_0};

  logic powered;
  always_comb powered = VDD - VSS >= 3.0 && VDD - VSS <= 3.6 && VDDD - VSS >= 1.08 && VDDD - VSS <= 1.32;

  // follower errors at the codes applied
  real ea1_error_mv, ea2_error_mv;
  assign ea1_error_mv = EA1_OFFSET_MV + (real'(d1) - 15.5) * STEP_MV;
  assign ea2_error_mv = EA2_OFFSET_MV + (real'(d2) - 15.5) * STEP_MV;

  // comparators under trim, each trip moved by the DAC's half unit
  logic trip1, trip2;
  always_comb begin
    trip1 = $isunknown(d1) ? 1'bx : ea1_error_mv - STEP_MV / 2 > 0.0;
    trip2 = $isunknown(d2) ? 1'bx : ea2_error_mv - STEP_MV / 2 > 0.0;
  end

  assign #(DECIDE_NS) CMP1 = !powered ? 1'bx : CAL1 === 1'b1 ? trip1 : CAL1 === 1'b0 ? 1'b1 : 1'bx;
  assign #(DECIDE_NS) CMP2 = !powered ? 1'bx : CAL2 === 1'b1 ? trip2 : CAL2 === 1'b0 ? 1'b1 : 1'bx;

  // held level
  logic holding = 1'b0, sampling = 1'b0;
  real vin_held = 0.0, held_mv = 0.0;
  real nan = $bitstoreal(64'h7ff8_0000_0000_0000);
  logic regulated = 1'b0;  // REG_DIS low since t_last
  realtime t_last = 0;
  integer violations = 0;

  task automatic flag(input string what);
    violations = violations + 1;
    $warning("amalf_ana_beh at %0t: %s", $realtime, what);
  endtask

  task automatic advance;
    if (holding) held_mv = held_mv + (regulated ? DRIFT_MV_S : DRIFT_DIS_MV_S) * ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    regulated = REG_DIS === 1'b0;
  endtask

  task automatic update;
    advance();
    if (!powered) OUT = 0.0;
    else if (SMP === 1'b1) OUT = VREF;
    else if (holding) OUT = VREF + held_mv * 1e-3 + SIGNAL_GAIN * (VIN - vin_held);
    else OUT = nan;
  endtask

  always @(SMP) begin
    advance();
    if (SMP === 1'b0 && sampling && powered) begin
      holding = 1'b1;
      vin_held = VIN;
      held_mv = RESIDUAL_MV;
      if (VIN - VREF > RANGE_V || VIN - VREF < -RANGE_V)
        flag($sformatf("electrode level %.1f mV from VREF held, beyond +-100 mV", (VIN - VREF) * 1e3));
      if (REG_DIS === 1'b0 && (ea1_error_mv > STEP_MV || ea1_error_mv < -STEP_MV))
        flag($sformatf("hold with EA1 %.2f mV off: D1 is not its trimmed code", ea1_error_mv));
      if (REG_DIS === 1'b0 && (ea2_error_mv > STEP_MV || ea2_error_mv < -STEP_MV))
        flag($sformatf("hold with EA2 %.2f mV off: D2 is not its trimmed code", ea2_error_mv));
    end else if (SMP !== 1'b0) begin
      holding = 1'b0;
    end
    sampling = SMP === 1'b1;
    update();
  end

  always @(powered) begin
    if (!powered) begin
      holding = 1'b0;
      sampling = 1'b0;
    end
    update();
  end

  always @(VIN or VREF or REG_DIS) update();

  always #(TICK_NS) if (holding) update();

  // rules of use, counted in violations
  // A code, CAL or REG_DIS that moves in hold disturbs the held charge.
  always @(d1 or d2 or CAL1 or CAL2 or REG_DIS)
    if (holding)
      flag($sformatf("D1 %0d, D2 %0d, CAL %b%b, REG_DIS %b changed in hold", d1, d2, CAL1, CAL2, REG_DIS));

  always @(CAL1 or CAL2)
    if (CAL1 === 1'b1 && CAL2 === 1'b1) flag("CAL1 and CAL2 both high");

endmodule
