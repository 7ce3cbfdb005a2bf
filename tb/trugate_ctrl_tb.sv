// trugate_ctrl self-checking testbench

`timescale 1ns/1ps

module trugate_ctrl_tb;

  localparam realtime HALF_PERIOD = 500;
  localparam int      TIMEOUT_CLOCKS = 100;

  logic       clk = 1'b0;
  logic       en;
  logic [1:0] sel = 2'd0;
  logic       cmp = 1'b0;
  logic [3:0] ch_en;
  logic [3:0] dac;
  logic       rep_en, cmp_en, cal_done;

  int failures = 0;
  int unknown_outputs = 0;
  int calibration_clocks = 0;

  trugate_ctrl dut (
    .clk(clk), .en(en), .sel(sel), .cmp(cmp),
    .ch_en(ch_en), .dac(dac), .rep_en(rep_en), .cmp_en(cmp_en), .cal_done(cal_done)
  );

  always #(HALF_PERIOD) clk = ~clk;

  wire [10:0] outputs = {ch_en, dac, rep_en, cmp_en, cal_done};

  // comparator model
  // cmp is 1 while the code does not exceed the target, and follows the code
  // with a transport delay, so a late sample of a slow answer is also tested.
  int      target = 0;
  realtime cmp_delay = 300;
  logic    cmp_now;
  bit      cmp_window = 1'b0;
  always_comb cmp_now = cmp_en && (dac <= target);
  always @(cmp_now) if (!cmp_window) cmp <= #(cmp_delay) cmp_now;

  // In window mode the answer is right only from 11.5 to 12.5 us after each
  // code step, which pins the sample to the second clock before the decision.
  always @(dac)
    if (cmp_window && cmp_en === 1'b1) begin
      cmp = !(dac <= target);
      cmp <= #11500 (dac <= target);
      cmp <= #12500 !(dac <= target);
    end

  // count clocks since en rose
  int edges = 0;
  always @(posedge clk) if (en === 1'b1) edges = edges + 1;
  always @(negedge en) edges = 0;

  // record calibration events
  int rep_edge, rep_rises, rep_fall_edge, cmp_edge, done_edge;
  int trial_edge [4];
  always @(posedge rep_en) begin rep_edge = edges; rep_rises++; end
  always @(negedge rep_en) if (en === 1'b1) rep_fall_edge = edges;
  always @(posedge cmp_en) cmp_edge = edges;
  always @(posedge cal_done) done_edge = edges;
  always @(posedge dac[3]) trial_edge[3] = edges;
  always @(posedge dac[2]) trial_edge[2] = edges;
  always @(posedge dac[1]) trial_edge[1] = edges;
  always @(posedge dac[0]) trial_edge[0] = edges;

  // report one failed check
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  function automatic logic [3:0] onehot(input int channel);
    return 4'b0001 << channel;
  endfunction

  // watch every output at both clock edges
  always @(clk) begin
    #1;
    if (en !== 1'bx)
      for (int i = 0; i < 11; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
  end

  // watch channel enables
  realtime last_rise = -1, last_fall = -1, last_en_fall = -1;
  logic [3:0] ch_last = 4'b0000;
  int ch_events = 0;
  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;
  always @(negedge en) last_en_fall = $realtime;
  always @(ch_en) begin
    logic [3:0] rises, falls;
    rises = ch_en & ~ch_last;
    falls = ~ch_en & ch_last;
    ch_events++;
    check(!$isunknown(ch_en), "ch_en unknown");
    check($countones(ch_en) <= 1, $sformatf("ch_en %b is not one-hot", ch_en));
    check(ch_en == 4'b0000 || cal_done === 1'b1, "ch_en high before calibration ends");
    if (rises != 0)
      check($realtime == last_fall && en === 1'b1,
            $sformatf("ch_en %b rose off the falling edge", rises));
    if (falls != 0)
      check($realtime == last_rise || $realtime == last_en_fall,
            $sformatf("ch_en %b fell off the sampling edge", falls));
    ch_last = ch_en;
  end

  // toggle sel every clock while the sequencer is not under test
  bit sel_noise = 1'b0;
  always @(negedge clk) if (sel_noise) #(HALF_PERIOD - 100) sel = sel + 2'd1;

  // expect every output known and low
  task automatic expect_reset(input string where);
    int unknown = 0;
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    check(outputs === 11'b0, $sformatf("%s: outputs %b after en fell", where, outputs));
  endtask

  task automatic clear_records();
    rep_edge = -1;
    rep_rises = 0;
    rep_fall_edge = -1;
    cmp_edge = -1;
    done_edge = -1;
    foreach (trial_edge[i]) trial_edge[i] = -1;
  endtask

  // hold en low, then release it between clock edges
  // Let the comparator model park before its delay changes, because a
  // transport delay that shrinks would deliver the old answer last.
  task automatic start_calibration(input int code, input realtime delay);
    en = 1'b0;
    #(cmp_delay);
    repeat (3) @(posedge clk);
    target = code;
    cmp_delay = delay;
    clear_records();
    #230 en = 1'b1;
  endtask

  // wait for cal_done and check the search
  task automatic finish_calibration(input int code, input string label);
    int n;
    for (n = 0; n < TIMEOUT_CLOCKS && cal_done !== 1'b1; n++) begin
      @(posedge clk);
      #1;
    end
    check(cal_done === 1'b1, $sformatf("%s: no cal_done within %0d clocks", label, TIMEOUT_CLOCKS));
    if (cal_done !== 1'b1) begin
      calibration_clocks = TIMEOUT_CLOCKS;
    end else begin
      if (done_edge > calibration_clocks) calibration_clocks = done_edge;
      $display("%s: code %0d in %0d clocks", label, dac, done_edge);
      check(dac === code[3:0], $sformatf("%s: code %0d, expected %0d", label, dac, code));
      check(done_edge <= 64, $sformatf("%s: %0d clocks to calibrate", label, done_edge));
      check(done_edge == 62, $sformatf("%s: cal_done at clock %0d, planned 62", label, done_edge));
      check(rep_edge == 2 && cmp_edge == 2,
            $sformatf("%s: rep_en at clock %0d, cmp_en at %0d, planned 2", label, rep_edge, cmp_edge));
      check(rep_rises == 1, $sformatf("%s: rep_en rose %0d times", label, rep_rises));
      check(rep_fall_edge == done_edge, $sformatf("%s: rep_en fell at clock %0d", label, rep_fall_edge));
      check(rep_en === 1'b0 && cmp_en === 1'b0, $sformatf("%s: replica or comparator left on", label));
      for (int k = 3; k >= 0; k--)
        check(trial_edge[k] == 6 + 14 * (3 - k),
              $sformatf("%s: trial of bit %0d at clock %0d", label, k, trial_edge[k]));
    end
  endtask

  task automatic calibrate(input int code, input realtime delay, input string label);
    sel_noise = 1'b1;
    start_calibration(code, delay);
    finish_calibration(code, label);
    sel_noise = 1'b0;
  endtask

  // Select a channel for some clocks. The task starts and ends just after a
  // falling edge, and sets sel the given lead time before the sampling edge.
  task automatic select(input int channel, input int clocks, input realtime lead = 400);
    logic [3:0] previous;
    int         events_before;
    previous = ch_en;
    events_before = ch_events;
    #(HALF_PERIOD - 1 - lead) sel = channel[1:0];
    @(posedge clk);
    #1;
    if (previous == onehot(channel))
      check(ch_en === previous, $sformatf("reselect of %0d changed ch_en to %b", channel, ch_en));
    else
      check(ch_en === 4'b0000, $sformatf("select %0d: ch_en %b after the sampling edge", channel, ch_en));
    @(negedge clk);
    #1;
    check(ch_en === onehot(channel), $sformatf("select %0d: ch_en %b after the falling edge", channel, ch_en));
    repeat (clocks - 1) begin
      @(posedge clk);
      #1;
      check(ch_en === onehot(channel), $sformatf("select %0d: ch_en %b while held", channel, ch_en));
      @(negedge clk);
      #1;
    end
    if (previous == onehot(channel))
      check(ch_events == events_before, $sformatf("reselect of %0d moved ch_en", channel));
    check(dac === target[3:0] && cal_done === 1'b1, "code not held while selecting");
  endtask

  // drop en at a clock count and offset, and check the reset
  task automatic drop_en(input int edge_number, input realtime offset);
    string where;
    where = $sformatf("en low at clock %0d + %0.0f ns", edge_number, offset);
    start_calibration(5, 300);
    sel_noise = 1'b1;
    wait (edges == edge_number);
    #(offset) en = 1'b0;
    #1 expect_reset(where);
    repeat (6) begin
      @(clk);
      #1 expect_reset(where);
    end
    sel_noise = 1'b0;
  endtask

  int codes [] = '{0, 1, 7, 8, 14, 15, 2, 3, 4, 5, 6, 9, 10, 11, 12, 13};
  int sequence_channels [] = '{0, 1, 0, 2, 3, 1, 1, 2, 3, 0, 1, 0, 0, 3, 2};
  int sequence_clocks   [] = '{3, 3, 3, 3, 3, 3, 2, 1, 1, 1, 1, 1, 2, 1, 3};
  int drop_edges   [] = '{1,   2, 3,   6, 13,  20, 27,  34, 41,  48, 55, 61,  62, 62,  63,  64,  70, 70,  70};
  real drop_offsets [] = '{100, 0, 300, 0, 250, 0,  600, 0,  800, 700, 10, 999, 0,  100, 200, 600, 0,  300, 500};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    $display("trugate_ctrl testbench");

    // power up with en low
    #1 en = 1'b0;
    #1 expect_reset("power-up");

    // calibrate to every code
    foreach (codes[i])
      calibrate(codes[i], 300, $sformatf("target %0d", codes[i]));

    // calibrate against a comparator that answers late
    calibrate(5, 11500, "target 5, 11.5 us comparator");
    calibrate(10, 11500, "target 10, 11.5 us comparator");
    cmp_window = 1'b1;
    calibrate(6, 12500, "target 6, comparator right only at the sample");
    calibrate(11, 12500, "target 11, comparator right only at the sample");
    cmp_window = 1'b0;

    // step the select sequencer
    calibrate(9, 300, "target 9 before selects");
    @(negedge clk);
    #1;
    check(ch_en === 4'b0000, "a channel is on before the first select");
    foreach (sequence_channels[i]) begin
      $display("select channel %0d for %0d clocks", sequence_channels[i], sequence_clocks[i]);
      select(sequence_channels[i], sequence_clocks[i], (i % 2) ? 100 : 400);
    end

    // cycle en with a channel on
    $display("recalibrate with channel 2 on");
    check(ch_en === 4'b0100, "channel 2 is not on before en is cycled");
    #200 en = 1'b0;
    #1 expect_reset("en cycled with a channel on");
    start_calibration(3, 300);
    finish_calibration(3, "target 3 after en cycled");
    @(negedge clk);
    #1;
    select(2, 2);
    select(0, 1);

    // drop en at many points
    foreach (drop_edges[i]) begin
      $display("reset at clock %0d + %0.0f ns", drop_edges[i], drop_offsets[i]);
      drop_en(drop_edges[i], drop_offsets[i]);
    end

    // restart after a short en glitch
    $display("en glitch in the third slot");
    start_calibration(12, 300);
    sel_noise = 1'b1;
    wait (edges == 38);
    #300 en = 1'b0;
    #50 expect_reset("en glitch");
    clear_records();
    #50 en = 1'b1;
    finish_calibration(12, "target 12 after en glitch");
    sel_noise = 1'b0;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("calibration_clocks = %0d", calibration_clocks);
    $finish(0);
  end

  // stop a hung run
  initial begin
    #20ms;
    $display("FAIL: testbench timed out");
    failures++;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("calibration_clocks = %0d", calibration_clocks);
    $finish(0);
  end

endmodule
