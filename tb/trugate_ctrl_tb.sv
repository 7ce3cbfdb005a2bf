// trugate_ctrl self-checking testbench

`timescale 1ns/1ps

module trugate_ctrl_tb;

  localparam realtime HALF_PERIOD = 500;
  localparam int      TIMEOUT_CLOCKS = 100;
  localparam int      WAKE_INTERVAL = 512;
  localparam int      WAKE_CLOCKS = 18;

  logic       clk = 1'b0;
  logic       en;
  logic [1:0] sel = 2'd0;
  logic       cmp = 1'b0;
  logic       trim_load = 1'b0;
  logic [3:0] trim = 4'b1010;
  logic [3:0] ch_en;
  logic [3:0] dac;
  logic       rep_en, cmp_en, cal_done;

  int failures = 0;
  int unknown_outputs = 0;
  int calibration_clocks = 0;

  trugate_ctrl dut (
    .clk(clk), .en(en), .sel(sel), .cmp(cmp), .trim_load(trim_load), .trim(trim),
    .ch_en(ch_en), .dac(dac), .rep_en(rep_en), .cmp_en(cmp_en), .cal_done(cal_done)
  );

  always #(HALF_PERIOD) clk = ~clk;

  wire [10:0] outputs = {ch_en, dac, rep_en, cmp_en, cal_done};

  // comparator model
  // cmp is 1 while the code does not exceed the threshold (the replica below
  // VREF), and follows the code with a transport delay, so a late sample of a
  // slow answer is also tested.
  int      target = 0;
  realtime cmp_delay = 300;
  logic    cmp_now;

  // compare as signed integers, so that a threshold below 0 reads as one
  function automatic bit below(input logic [3:0] code);
    int value;
    value = code;
    return value <= target;
  endfunction

  bit      cmp_window = 1'b0;
  always_comb cmp_now = cmp_en && below(dac);
  always @(cmp_now) if (!cmp_window) cmp <= #(cmp_delay) cmp_now;

  // In window mode the answer is right only from 11.5 to 12.5 us after each
  // code step of the search, which pins the sample to the second clock
  // before the decision.
  always @(dac)
    if (cmp_window && cmp_en === 1'b1 && cal_done !== 1'b1) begin
      cmp = !below(dac);
      cmp <= #11500 below(dac);
      cmp <= #12500 !below(dac);
    end

  // A wake gets the same slot, so its answer is right only from 15.5 to
  // 16.5 us after the replica is enabled.
  always @(posedge cmp_en)
    if (cmp_window && cal_done === 1'b1) begin
      cmp = !below(dac);
      #15500 cmp = below(dac);
      #1000 cmp = !below(dac);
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

  function automatic int clamp_code(input int code);
    return code < 0 ? 0 : (code > 15 ? 15 : code);
  endfunction

  // watch every output at both clock edges
  always @(clk) begin
    #1;
    if (en !== 1'bx)
      for (int i = 0; i < 11; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
  end

  // watch channel enables
  realtime last_rise = -1, last_fall = -1, last_en_fall = -1, all_off_since = 0;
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
    if (rises != 0) begin
      check($realtime == last_fall && en === 1'b1,
            $sformatf("ch_en %b rose off the falling edge", rises));
      check(ch_last == 4'b0000 && all_off_since <= last_rise,
            $sformatf("ch_en %b rose without half a clock with every channel off", rises));
    end
    if (falls != 0)
      check($realtime == last_rise || $realtime == last_en_fall,
            $sformatf("ch_en %b fell off the sampling edge", falls));
    if (ch_en == 4'b0000 && ch_last != 4'b0000) all_off_since = $realtime;
    ch_last = ch_en;
  end

  // watch the code once calibration has ended
  realtime cal_done_rise = -1;
  logic [3:0] dac_last = 4'b0000;
  bit channel_due = 1'b0;
  int applied [$];
  always @(posedge cal_done) cal_done_rise = $realtime;
  always @(negedge en) cal_done_rise = -1;
  always @(dac) begin
    realtime changed;
    logic [3:0] from, to;
    changed = $realtime;
    from = dac_last;
    to = dac;
    dac_last = dac;
    if (en === 1'b1 && cal_done === 1'b1 && cal_done_rise >= 0 && cal_done_rise < changed) begin
      #0.5;
      check(changed == last_rise, $sformatf("code %0d applied off the rising edge", to));
      check(ch_en === 4'b0000, $sformatf("code %0d applied with ch_en %b", to, ch_en));
      check(rep_en === 1'b0 && cmp_en === 1'b0, $sformatf("code %0d applied during a wake", to));
      check(to == from + 1 || to + 1 == from, $sformatf("code moved from %0d to %0d", from, to));
      applied.push_back(to);
      channel_due = 1'b1;
    end
  end
  always @(negedge clk) begin
    #1;
    if (channel_due && en === 1'b1)
      check(ch_en !== 4'b0000, "code applied at an edge that took no channel");
    channel_due = 1'b0;
  end

  // reference model
  // It steps at each edge from the inputs as they stood at the edge. A SEL
  // that changes exactly at a rising edge races the logic, so the model
  // takes the side that the logic took, if it was one of the two.
  bit         model_on = 1'b1;
  bit         sel_race = 1'b0;
  logic [1:0] sel_before_race, sel_race_new;
  int         model_clock, model_cal_clock;
  bit         model_searching, model_cal_done, model_awake, model_selecting, model_dac_known;
  bit         model_unresolved;
  int         model_dac, model_pending, model_sel, model_other;
  logic [3:0] model_shown;
  int         model_errors = 0;
  int         wakes = 0, wake_selects = 0, takes = 0, wake_selects_total = 0;

  function automatic logic [3:0] model_decoded();
    return model_selecting ? onehot(model_sel) : 4'b0000;
  endfunction

  task automatic model_reset();
    model_clock = 0;
    model_cal_clock = -1;
    model_searching = 1'b0;
    model_cal_done = 1'b0;
    model_awake = 1'b0;
    model_selecting = 1'b0;
    model_dac_known = 1'b1;
    model_unresolved = 1'b0;
    model_dac = 0;
    model_pending = 0;
    model_sel = 0;
    model_shown = 4'b0000;
  endtask

  task automatic model_compare(input string where);
    logic [3:0] expected;
    bit ok;
    expected = model_decoded() & model_shown;
    ok = ch_en === expected && rep_en === (model_searching | model_awake)
         && cmp_en === (model_searching | model_awake) && cal_done === model_cal_done
         && (!model_dac_known || dac === model_dac[3:0]);
    if (!ok) begin
      model_errors++;
      if (model_errors > 20) failures++;
      else check(1'b0, $sformatf("%s, clock %0d: ch_en %b dac %0d rep_en %b cmp_en %b cal_done %b, model %b %0d %b %b %b",
                            where, model_clock, ch_en, dac, rep_en, cmp_en, cal_done,
                            expected, model_dac, model_searching | model_awake,
                            model_searching | model_awake, model_cal_done));
    end
  endtask

  task automatic model_rise(input logic [1:0] seen, input bit race, input logic [1:0] previous_sel,
                            input bit load, input logic [3:0] code);
    bit was_done, was_awake, take;
    int since, taken;
    model_clock++;
    was_done = model_cal_done;
    was_awake = model_awake;
    taken = seen;

    // resolve a select that raced the edge
    if (race && was_done) begin
      if (model_selecting && ch_en === onehot(model_sel)) begin
        taken = model_sel;
      end else if (ch_en === 4'b0000) begin
        taken = (previous_sel != model_sel || !model_selecting) ? previous_sel : sel_race_new;
        model_other = (taken == previous_sel) ? sel_race_new : previous_sel;
        model_unresolved = model_selecting && previous_sel != model_sel && sel_race_new != model_sel
                           && previous_sel != sel_race_new;
      end else begin
        taken = -1;
      end
      check(taken == previous_sel || taken == sel_race_new,
            $sformatf("SEL on the edge from %0d to %0d gave ch_en %b", previous_sel, sel_race_new, ch_en));
    end
    take = was_done && (!model_selecting || taken != model_sel);

    // start, search, track
    if (model_clock == 2) begin
      if (load) begin
        model_dac = code;
        model_pending = code;
        model_cal_done = 1'b1;
        model_cal_clock = 2;
      end else begin
        model_searching = 1'b1;
        model_dac_known = 1'b0;
      end
    end else if (model_searching) begin
      if (model_clock == 62) begin
        model_searching = 1'b0;
        model_cal_done = 1'b1;
        model_cal_clock = 62;
        model_dac = clamp_code(target);
        model_pending = model_dac;
        model_dac_known = 1'b1;
      end
    end else if (was_done) begin
      since = model_clock - model_cal_clock;
      if (take) takes++;
      if (take && was_awake) wake_selects++;
      if (take && !was_awake) model_dac = model_pending;
      if (was_awake && since % WAKE_INTERVAL == WAKE_CLOCKS) begin
        model_awake = 1'b0;
        model_pending = clamp_code(model_dac <= target ? model_dac + 1 : model_dac - 1);
        wakes++;
      end
      if (since % WAKE_INTERVAL == 0) model_awake = 1'b1;
    end

    // register the select
    if (was_done) begin
      model_sel = taken;
      model_selecting = 1'b1;
    end
    model_compare("after the rising edge");
  endtask

  task automatic model_fall();
    if (model_unresolved) begin
      if (ch_en === onehot(model_other)) model_sel = model_other;
      check(ch_en === onehot(model_sel), $sformatf("SEL on the edge released ch_en %b", ch_en));
      model_unresolved = 1'b0;
    end
    model_shown = model_decoded();
    model_compare("after the falling edge");
  endtask

  initial model_reset();
  always @(negedge en) model_reset();

  always @(posedge clk) begin
    logic [1:0] seen, previous_sel;
    logic [3:0] code;
    bit race, load;
    seen = sel;
    race = sel_race;
    previous_sel = sel_before_race;
    load = trim_load;
    code = trim;
    #1;
    if (model_on && en === 1'b1) model_rise(seen, race, previous_sel, load, code);
  end

  always @(negedge clk) begin
    #1;
    if (model_on && en === 1'b1) model_fall();
  end

  // toggle sel every clock while the sequencer is not under test
  bit sel_noise = 1'b0;
  always @(negedge clk) if (sel_noise) #(HALF_PERIOD - 100) sel = sel + 2'd1;

  // Walk the select during tracking: dwells of 1 to 64 clocks, with one in
  // sixteen held for 700 clocks, so that some wakes pass with no select edge.
  bit walk = 1'b0;
  int unsigned walk_state = 32'd20260101;
  function automatic int unsigned next_random();
    walk_state = walk_state * 32'd1664525 + 32'd1013904223;
    return walk_state >> 8;
  endfunction
  always begin
    int dwell;
    wait (walk);
    dwell = (next_random() % 16 == 0) ? 700 : 1 + next_random() % 64;
    repeat (dwell) @(negedge clk);
    if (walk) #(HALF_PERIOD - 100 - next_random() % 300) sel = next_random() % 4;
  end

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
    applied.delete();
    wakes = 0;
    wake_selects = 0;
    takes = 0;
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

  // Start from a loaded code. The trim inputs change after the release to
  // show that only the release reads them.
  task automatic start_trimmed(input int code, input int threshold, input string label);
    en = 1'b0;
    #(cmp_delay);
    repeat (3) @(posedge clk);
    target = threshold;
    cmp_delay = 300;
    trim_load = 1'b1;
    trim = code[3:0];
    clear_records();
    #230 en = 1'b1;
    wait (edges == 3);
    #1;
    $display("%s: code %0d loaded at clock %0d", label, dac, done_edge);
    check(cal_done === 1'b1 && done_edge == 2, $sformatf("%s: cal_done at clock %0d, planned 2", label, done_edge));
    check(dac === code[3:0], $sformatf("%s: code %0d loaded, expected %0d", label, dac, code));
    trim_load = 1'b0;
    trim = ~code[3:0];
    wait (edges == WAKE_INTERVAL);
    #1;
    check(rep_rises == 0, $sformatf("%s: replica enabled %0d times before the first wake", label, rep_rises));
    wait (edges == WAKE_INTERVAL + 3);
    #1;
    check(rep_rises == 1 && rep_edge == WAKE_INTERVAL + 2,
          $sformatf("%s: first wake at clock %0d, planned %0d", label, rep_edge, WAKE_INTERVAL + 2));
  endtask

  // Follow a threshold that moves once between each pair of wakes, and
  // check where the code ends and which end code it reached.
  task automatic track(input int thresholds [], input int final_low, input int final_high,
                       input string label, input int must_reach = -1);
    string codes;
    bit reached;
    walk = 1'b1;
    foreach (thresholds[i]) begin
      @(negedge rep_en);
      repeat (WAKE_INTERVAL / 2) @(posedge clk);
      #100 target = thresholds[i];
    end
    @(negedge rep_en);
    repeat (80) @(negedge clk);
    walk = 1'b0;
    repeat (2) @(negedge clk);
    codes = "";
    reached = 1'b0;
    foreach (applied[i]) begin
      codes = {codes, $sformatf(" %0d", applied[i])};
      if (applied[i] == must_reach) reached = 1'b1;
    end
    wake_selects_total += wake_selects;
    $display("%s: %0d wakes, %0d select edges (%0d during a wake), codes applied:%s",
             label, wakes, takes, wake_selects, codes);
    check(wakes >= thresholds.size(), $sformatf("%s: %0d wakes", label, wakes));
    check(dac >= final_low && dac <= final_high,
          $sformatf("%s: code %0d at the end, expected %0d to %0d", label, dac, final_low, final_high));
    if (must_reach >= 0) check(reached, $sformatf("%s: code %0d never applied", label, must_reach));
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

  // Change sel at an offset from the sampling edge (negative before it),
  // starting just after a falling edge, and hold it for three clocks. A
  // glitch returns sel to its old value after the given width.
  task automatic select_near_edge(input int channel, input realtime offset, input realtime glitch = 0);
    logic [1:0] old;
    old = sel;
    if (offset < 0) begin
      #(HALF_PERIOD - 1 + offset) sel = channel[1:0];
      if (glitch > 0) #(glitch) sel = old;
    end else begin
      if (offset == 0) begin
        sel_before_race = old;
        sel_race_new = channel[1:0];
        sel_race = 1'b1;
      end
      @(posedge clk);
      if (offset > 0) #(offset);
      sel = channel[1:0];
      if (glitch > 0) #(glitch) sel = old;
      #2 sel_race = 1'b0;
    end
    repeat (3) @(negedge clk);
    #1;
    check($countones(ch_en) == 1, $sformatf("sel %0d at %0.3f ns: ch_en %b", channel, offset, ch_en));
  endtask

  // drop en at a clock count and offset, and check the reset
  task automatic drop_en(input int edge_number, input realtime offset, input bit trimmed = 1'b0);
    string where;
    where = $sformatf("en low at clock %0d + %0.0f ns%s", edge_number, offset, trimmed ? ", code loaded" : "");
    start_calibration(5, 300);
    trim_load = trimmed;
    sel_noise = 1'b1;
    wait (edges == edge_number);
    #(offset) en = 1'b0;
    #1 expect_reset(where);
    repeat (6) begin
      @(clk);
      #1 expect_reset(where);
    end
    sel_noise = 1'b0;
    trim_load = 1'b0;
  endtask

  int codes [] = '{0, 1, 7, 8, 14, 15, 2, 3, 4, 5, 6, 9, 10, 11, 12, 13};
  int sequence_channels [] = '{0, 1, 0, 2, 3, 1, 1, 2, 3, 0, 1, 0, 0, 3, 2};
  int sequence_clocks   [] = '{3, 3, 3, 3, 3, 3, 2, 1, 1, 1, 1, 1, 2, 1, 3};
  int drop_edges   [] = '{1,   2, 3,   6, 13,  20, 27,  34, 41,  48, 55, 61,  62, 62,  63,  64,  70, 70,  70,
                          574, 575, 583, 591, 592, 592, 593};
  real drop_offsets [] = '{100, 0, 300, 0, 250, 0,  600, 0,  800, 700, 10, 999, 0,  100, 200, 600, 0,  300, 500,
                           100, 0,   400, 999, 0,   300, 0};
  int trimmed_drop_edges [] = '{1, 2, 2, 3, 514, 520};
  real trimmed_drop_offsets [] = '{900, 0, 100, 0, 200, 0};
  int edge_channels [] = '{1, 2, 1, 3, 0, 3, 2, 0, 1, 0, 2, 3, 1};
  real edge_offsets [] = '{-2, -0.1, -0.001, 0, 0.001, 0.1, 2, 0, 0, -0.3, 0, 0.2, 0};
  real edge_glitches [] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0.5, 0.4, 0.5, 0};
  int drift_up [] = '{7, 9, 11, 13, 16, 16, 16, 16, 16, 16, 16, 16, 16, 14};
  int drift_down [] = '{2, 2, 2, 2, 2, 2, 2, 2, 2, 2, -1, -1, -1, -1, -1, -1, -1, -1, -1, -1, 2, 2, 2, 2};
  int window_drift [] = '{9, 12, 12, 12, 12, 4, 4};
  int hold_14 [] = '{14, 14, 14, 14, 14, 14, 14, 14};
  int hold_8 [] = '{8, 8, 8, 8, 8, 8, 8, 8};
  int hold_low [] = '{-1, -1};
  int hold_high [] = '{20, 20};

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

    // move sel on and near the sampling edge
    foreach (edge_channels[i]) begin
      $display("sel to %0d at %0.3f ns from the edge, glitch %0.1f ns", edge_channels[i], edge_offsets[i],
               edge_glitches[i]);
      select_near_edge(edge_channels[i], edge_offsets[i], edge_glitches[i]);
    end
    @(negedge clk);
    #1;
    select(2, 2);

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

    // track a drifting threshold up to the top code and down to the bottom one
    calibrate(5, 300, "target 5 before tracking");
    track(drift_up, 14, 15, "tracking up from 5", 15);
    target = 2;
    track(drift_down, 1, 3, "tracking down to the bottom code", 0);

    // track with a comparator that is right only at the sample
    cmp_window = 1'b1;
    calibrate(7, 12500, "target 7, comparator right only at the sample");
    track(window_drift, 8, 11, "tracking, comparator right only at the sample");
    cmp_window = 1'b0;

    // start from a loaded code at the other end of the range
    start_trimmed(8, 14, "code 8 loaded, threshold 14");
    track(hold_14, 14, 15, "tracking up from the loaded code 8");
    start_trimmed(14, 8, "code 14 loaded, threshold 8");
    track(hold_8, 8, 9, "tracking down from the loaded code 14");
    start_trimmed(0, -1, "code 0 loaded, threshold below it");
    track(hold_low, 0, 0, "tracking at the bottom code");
    start_trimmed(15, 20, "code 15 loaded, threshold above it");
    track(hold_high, 15, 15, "tracking at the top code");
    check(wake_selects_total > 0, "no select edge came during a wake");

    // drop en at many points
    foreach (drop_edges[i]) begin
      $display("reset at clock %0d + %0.0f ns", drop_edges[i], drop_offsets[i]);
      drop_en(drop_edges[i], drop_offsets[i]);
    end
    foreach (trimmed_drop_edges[i]) begin
      $display("reset at clock %0d + %0.0f ns with a code loaded", trimmed_drop_edges[i], trimmed_drop_offsets[i]);
      drop_en(trimmed_drop_edges[i], trimmed_drop_offsets[i], 1'b1);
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

    $display("reference model: %0d mismatches", model_errors);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("calibration_clocks = %0d", calibration_clocks);
    $finish(0);
  end

  // stop a hung run
  initial begin
    #200ms;
    $display("FAIL: testbench timed out");
    failures++;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("calibration_clocks = %0d", calibration_clocks);
    $finish(0);
  end

endmodule
