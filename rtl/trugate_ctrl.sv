// trugate-mux calibration and select control

`timescale 1ns/1ps

module trugate_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic [1:0] sel,
  input  logic       cmp,
  input  logic       trim_load,
  input  logic [3:0] trim,
  output logic [3:0] ch_en,
  output logic [3:0] dac,
  output logic       rep_en,
  output logic       cmp_en,
  output logic       cal_done
);

  localparam int WARMUP_CLOCKS = 4;
  localparam int SLOT_CLOCKS   = 14;

  // The replica wakes every 512 clocks (512 us at 1 MHz). One code step is
  // worth 20 to 30 K of die temperature, which a battery monitor does not
  // cover in seconds, and at 18 clocks awake of 512 the replica and comparator
  // are on for 3.5 % of the time. Their longest rest, 494 clocks, stays within
  // the 500 us off time of the replica's re-enable row. The first wake comes
  // 574 clocks after EN, past the end of every corner bench.
  localparam int WAKE_INTERVAL_CLOCKS = 512;
  localparam int WAKE_CLOCKS          = WARMUP_CLOCKS + SLOT_CLOCKS;

  logic       en_meta, en_sync;
  logic       cmp_meta, cmp_sync;
  logic       searching;
  logic       awake;
  logic [3:0] timer;
  logic [3:0] trial;
  logic [3:0] pending;
  logic [8:0] wake_timer;
  logic [1:0] sel_taken;
  logic       selecting;
  logic       take;
  logic [3:0] decoded;
  logic [3:0] shown;

  // synchronize the release of en
  // The first stage samples en itself, which is 1 whenever it is out of
  // reset, so the netlist needs no tie cell.
  always_ff @(posedge clk or negedge en)
    if (!en) {en_sync, en_meta} <= 2'b00;
    else     {en_sync, en_meta} <= {en_meta, en};

  // synchronize the comparator
  always_ff @(posedge clk or negedge en)
    if (!en) {cmp_sync, cmp_meta} <= 2'b00;
    else     {cmp_sync, cmp_meta} <= {cmp_meta, cmp};

  // power the replica for the search and for each wake
  assign rep_en = searching | awake;
  assign cmp_en = searching | awake;

  // A select edge is a rising edge that takes another channel, so every
  // CH_EN falls at it. Only there may the code change.
  assign take = cal_done & (~selecting | (sel != sel_taken));

  // search, then track
  // trim_load and trim are read once, at the edge where en_sync rises.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      searching  <= 1'b0;
      awake      <= 1'b0;
      timer      <= '0;
      trial      <= '0;
      dac        <= '0;
      pending    <= '0;
      wake_timer <= '0;
      cal_done   <= 1'b0;
    end else if (en_meta && !en_sync) begin
      if (trim_load) begin
        dac      <= trim;
        pending  <= trim;
        cal_done <= 1'b1;
      end else begin
        searching <= 1'b1;
      end
    end else if (searching) begin
      if (trial == '0) begin
        if (timer == WARMUP_CLOCKS - 1) begin
          trial <= 4'b1000;
          dac   <= 4'b1000;
          timer <= '0;
        end else begin
          timer <= timer + 1'b1;
        end
      end else if (timer == SLOT_CLOCKS - 1) begin
        dac       <= (cmp_sync ? dac : dac & ~trial) | (trial >> 1);
        pending   <= (cmp_sync ? dac : dac & ~trial) | (trial >> 1);
        trial     <= trial >> 1;
        searching <= ~trial[0];
        cal_done  <= trial[0];
        timer     <= '0;
      end else begin
        timer <= timer + 1'b1;
      end
    end else if (cal_done) begin
      // wake at a fixed interval and step toward VREF
      if (awake && wake_timer == WAKE_CLOCKS - 1) begin
        awake <= 1'b0;
        if (cmp_sync) pending <= (dac == 4'd15) ? dac : dac + 1'b1;
        else          pending <= (dac == 4'd0)  ? dac : dac - 1'b1;
      end
      if (!awake && wake_timer == WAKE_INTERVAL_CLOCKS - 1) begin
        awake      <= 1'b1;
        wake_timer <= '0;
      end else begin
        wake_timer <= wake_timer + 1'b1;
      end

      // Apply the step only while the replica sleeps, so that a wake always
      // reads the code that it started with.
      if (take && !awake) dac <= pending;
    end

  // register the select
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      sel_taken <= '0;
      selecting <= 1'b0;
    end else if (cal_done) begin
      sel_taken <= sel;
      selecting <= 1'b1;
    end

  // decode the registered select
  always_comb begin
    decoded = '0;
    if (selecting) decoded[sel_taken] = 1'b1;
  end

  // release the new channel on the falling edge
  always_ff @(negedge clk or negedge en)
    if (!en) shown <= '0;
    else     shown <= decoded;

  // Each enable is the AND of the decoded select and a falling-edge copy of
  // it, so it drops at the sampling edge, rises half a clock later, and a
  // glitch of the decoder meets a low copy.
  assign ch_en = decoded & shown;

endmodule
