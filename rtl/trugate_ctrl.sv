// trugate-mux calibration and select control

`timescale 1ns/1ps

module trugate_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic [1:0] sel,
  input  logic       cmp,
  output logic [3:0] ch_en,
  output logic [3:0] dac,
  output logic       rep_en,
  output logic       cmp_en,
  output logic       cal_done
);

  localparam int WARMUP_CLOCKS = 4;
  localparam int SLOT_CLOCKS   = 14;

  logic       en_meta, en_sync;
  logic       cmp_meta, cmp_sync;
  logic [3:0] timer;
  logic [3:0] trial;
  logic [3:0] sampled;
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

  // Gate the enables from the synchronizer itself, so that the replica gets
  // its power on the second clock and has four clocks before the first trial.
  assign rep_en = en_sync & ~cal_done;
  assign cmp_en = en_sync & ~cal_done;

  // search from MSB to LSB
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      timer    <= '0;
      trial    <= '0;
      dac      <= '0;
      cal_done <= 1'b0;
    end else if (en_sync && !cal_done) begin
      if (trial == '0) begin
        if (timer == WARMUP_CLOCKS - 1) begin
          trial <= 4'b1000;
          dac   <= 4'b1000;
          timer <= '0;
        end else begin
          timer <= timer + 1'b1;
        end
      end else if (timer == SLOT_CLOCKS - 1) begin
        dac      <= (cmp_sync ? dac : dac & ~trial) | (trial >> 1);
        trial    <= trial >> 1;
        cal_done <= trial[0];
        timer    <= '0;
      end else begin
        timer <= timer + 1'b1;
      end
    end

  // sample the select on the rising edge
  always_ff @(posedge clk or negedge en)
    if (!en)           sampled <= '0;
    else if (cal_done) sampled <= 4'b0001 << sel;

  // release the new channel on the falling edge
  always_ff @(negedge clk or negedge en)
    if (!en) shown <= '0;
    else     shown <= sampled;

  // Each enable is the AND of a rising-edge and a falling-edge register, so it
  // drops at the sampling edge, rises half a clock later, and cannot glitch.
  assign ch_en = sampled & shown;

endmodule
