// Slot sequencer of the cyclic converter: 24 half-period slots a conversion, normal and calibration.
module nowtel_sequencer (
    input  logic       clk,          // gated clock from the phase generator
    input  logic       pd,           // power-down, asynchronous
    input  logic       rst,          // synchronous reset strobe
    input  logic       sample,       // synchronous start strobe
    input  logic       cal,          // next conversion is a calibration conversion
    input  logic [3:0] cal_pos,      // calibrated position, 0 to 11
    input  logic       vfix_pos,     // Vfix = +Vref/4 when set, else -Vref/4
    input  logic       force_h,      // forced code of the first amplification
    input  logic       force_l,
    output logic [7:0] enables1,     // trka trkb ampa ampb rsta rstb idle frc, for ph1 slots
    output logic [7:0] enables2,     // the same, for ph2 slots
    output logic       cal_out,
    output logic       vfp,
    output logic       fh,
    output logic       fl,
    output logic       busy,
    output logic       valid
);

  localparam int LAST_PERIOD = 11;

  // BIT POSITIONS
  localparam int TRKA = 7;
  localparam int TRKB = 6;
  localparam int AMPA = 5;
  localparam int AMPB = 4;
  localparam int RSTA = 3;
  localparam int RSTB = 2;
  localparam int IDLE = 1;
  localparam int FRC  = 0;

  // Enables of one slot. An inactive slot parks both pairs in reset with the OTA idle.
  function automatic logic [7:0] slot_enables(input logic active, input logic [4:0] slot,
                                               input logic calibrate, input logic first_b);
    logic [7:0] e;
    logic amp_first;
    e = '0;
    if (!active || slot >= 5'd22) begin
      e[RSTA] = 1'b1;
      e[RSTB] = 1'b1;
      e[IDLE] = 1'b1;
    end else if (slot <= 5'd9) begin
      e[IDLE] = 1'b1;
      if (first_b) begin
        e[TRKB] = 1'b1;
        e[RSTA] = 1'b1;
      end else begin
        e[TRKA] = 1'b1;
        e[RSTB] = 1'b1;
      end
    end else begin
      amp_first = ~slot[0];
      if (amp_first ^ first_b) e[AMPA] = 1'b1;
      else e[AMPB] = 1'b1;
      e[FRC] = calibrate && slot == 5'd10;
    end
    return e;
  endfunction

  // RESET: pd acts at once, its release waits two clock edges
  logic [1:0] run_sync;
  logic       arst;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) run_sync <= 2'b00;
    else run_sync <= {run_sync[0], 1'b1};
  end

  assign arst = ~run_sync[1];

  // SLOT STATE
  logic       pending;
  logic [3:0] period;
  logic       cal_q, first_b_q;

  logic       start;
  logic       next_busy;
  logic [3:0] next_period;

  assign start = pending && (!busy || period == LAST_PERIOD);

  always_comb begin
    next_busy   = busy;
    next_period = period;
    if (start) begin
      next_busy   = 1'b1;
      next_period = '0;
    end else if (busy && period == LAST_PERIOD) begin
      next_busy   = 1'b0;
      next_period = '0;
    end else if (busy) begin
      next_period = period + 4'd1;
    end
  end

  // A strobe is taken when the sequencer is idle or entering its last period (S22 and S23), and
  // the conversion starts one edge later, so back-to-back conversions take twelve periods and the
  // calibration settings change while no pair tracks.
  always_ff @(posedge clk or posedge arst) begin
    if (arst) begin
      pending   <= 1'b0;
      busy      <= 1'b0;
      period    <= '0;
      valid     <= 1'b0;
      cal_q     <= 1'b0;
      first_b_q <= 1'b0;
      vfp       <= 1'b0;
      fh        <= 1'b0;
      fl        <= 1'b0;
    end else if (rst) begin
      pending   <= 1'b0;
      busy      <= 1'b0;
      period    <= '0;
      valid     <= 1'b0;
    end else begin
      busy   <= next_busy;
      period <= next_period;
      if (busy && period == LAST_PERIOD) valid <= 1'b1;
      else if (start) valid <= 1'b0;
      if (sample && (!busy || period >= LAST_PERIOD - 1) && !pending) begin
        pending   <= 1'b1;
        cal_q     <= cal;
        first_b_q <= cal && !cal_pos[0];
        vfp       <= vfix_pos;
        fh        <= force_h;
        fl        <= force_l;
      end else if (start) begin
        pending <= 1'b0;
      end
    end
  end

  assign cal_out = cal_q;

  // PH2 ENABLES: next period's odd slot, set on the rising edge while ph2 is low
  always_ff @(posedge clk or posedge arst) begin
    if (arst) enables2 <= slot_enables(1'b0, 5'd0, 1'b0, 1'b0);
    else if (rst) enables2 <= slot_enables(1'b0, 5'd0, 1'b0, 1'b0);
    else enables2 <= slot_enables(next_busy, {next_period, 1'b1}, cal_q, first_b_q);
  end

  // PH1 ENABLES: the even slot after the next rising edge, set on the falling edge while ph1 is low
  logic       ahead_busy;
  logic [3:0] ahead_period;

  always_comb begin
    ahead_busy   = 1'b0;
    ahead_period = '0;
    if (busy && period != LAST_PERIOD) begin
      ahead_busy   = 1'b1;
      ahead_period = period + 4'd1;
    end else if (pending) begin
      ahead_busy   = 1'b1;
    end
  end

  always_ff @(negedge clk or posedge arst) begin
    if (arst) enables1 <= slot_enables(1'b0, 5'd0, 1'b0, 1'b0);
    else if (rst) enables1 <= slot_enables(1'b0, 5'd0, 1'b0, 1'b0);
    else enables1 <= slot_enables(ahead_busy, {ahead_period, 1'b0}, cal_q, first_b_q);
  end

endmodule
