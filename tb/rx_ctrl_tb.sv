`timescale 1ns / 1ps

module rx_ctrl_tb;

  localparam realtime RefPeriod = 1.0e9 / 27.12e6;
  localparam realtime ReadyLatency = 21 * RefPeriod;
  localparam realtime DropLatency = 36 * RefPeriod;
  localparam realtime WindowTime = 16 * RefPeriod;

  logic clkref = 1'b0;
  logic rstn;
  logic en = 1'b0;
  logic ring, overlap;
  wire preset, ready;

  int failures = 0;
  int unknown_outputs = 0;

  rx_ctrl dut (
      .clkref (clkref),
      .rstn   (rstn),
      .en     (en),
      .ring   (ring),
      .overlap(overlap),
      .preset (preset),
      .ready  (ready)
  );

  always #(RefPeriod / 2) clkref = ~clkref;

  // behavioural lo_core
  real slot = 1.0e9 / (8 * 433.92e6);
  logic clock_on = 1'b1;
  logic master = 1'b0;
  logic stuck = 1'b0;
  logic [7:0] tokens = 8'b0000_0001;
  logic [7:0] lost_pattern = 8'b0000_0000;
  logic [1:0] retimer = 2'b11;
  logic [3:0] ring_divider = '0;
  logic [3:0] overlap_divider = '0;
  wire preset_ring = retimer[1];
  wire both_high = tokens[0] & tokens[1];

  always begin
    wait (clock_on);
    #(slot / 2) master = 1'b1;
    #(slot / 2) master = 1'b0;
  end

  // preset retimer: set at once, released on the second master edge
  always @(posedge master or posedge preset) begin
    if (preset) retimer <= 2'b11;
    else retimer <= {retimer[0], 1'b0};
  end

  // a stopped clock loses the retimer and the ring
  always @(negedge preset) begin
    if (!clock_on) begin
      retimer = 2'b00;
      if (!stuck) tokens = lost_pattern;
    end
  end

  always @(posedge master) begin
    if (preset_ring && !stuck) tokens <= 8'b0000_0001;
    else tokens <= {tokens[6:0], tokens[7]};
  end

  always @(posedge preset_ring) begin
    if (!stuck) tokens <= 8'b0000_0001;
  end

  // ring and overlap dividers
  always @(posedge tokens[0]) ring_divider <= ring_divider + 1'b1;

  always @(posedge both_high) begin
    #(slot / 4 + 0.001);
    if (both_high) overlap_divider <= overlap_divider + 1'b1;
  end

  assign ring = ring_divider[3];
  assign overlap = overlap_divider[3];

  // ring state as the checks see it
  wire ring_good = clock_on && ($countones(tokens) == 1) && !preset_ring;
  wire ring_bad = rstn && en && !preset_ring && !ring_good;
  realtime good_since = 0;
  realtime bad_since = 0;
  realtime last_bad = -1.0e6;
  realtime last_en_low = -1.0e6;
  realtime good_time, bad_time;

  always @(ring_good) good_since = $realtime;

  always @(ring_bad) begin
    bad_since = $realtime;
    last_bad  = $realtime;
  end

  // checks on every CLKREF edge
  logic reset_seen = 1'b0;
  logic ready_before = 1'b0;
  logic preset_before = 1'b1;
  int en_low_edges = 0;
  int release_edges = -1;
  int preset_rises = 0;

  string step = "reset";

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("miss at %0.1f ns, %0.2f MHz LO, %s: %s", $realtime, 1.0e3 / (8 * slot), step, message);
  endtask

  always @(negedge rstn) reset_seen = 1'b1;

  always @(posedge en) last_en_low = $realtime;

  always @(posedge rstn) if (en) release_edges = 0;

  always @(posedge en) if (rstn && en_low_edges > 0) release_edges = 0;

  always @(posedge clkref) begin
    #0.5;
    good_time = ring_good ? $realtime - good_since : 0;
    bad_time  = ring_bad ? $realtime - bad_since : 0;
    if (ring_bad) last_bad = $realtime;
    en_low_edges = en ? 0 : en_low_edges + 1;
    if (!en) last_en_low = $realtime;

    if (reset_seen) begin
      if ($isunknown(preset) || $isunknown(ready)) unknown_outputs++;

      if (!rstn && (preset !== 1'b1 || ready !== 1'b0)) fail("PRESET low or READY high in reset");
      if (en_low_edges >= 2 && (preset !== 1'b1 || ready !== 1'b0))
        fail("PRESET low or READY high with EN low");
      if (ready === 1'b1 && preset !== 1'b0) fail("READY high with PRESET high");

      // first release after reset or an EN rise
      if (release_edges >= 0) begin
        release_edges++;
        if (preset === 1'b0) begin
          if (release_edges != 2) fail($sformatf("PRESET released on CLKREF edge %0d, not 2", release_edges));
          release_edges = -1;
        end else if (release_edges > 2) begin
          fail("PRESET not released on the second CLKREF edge");
          release_edges = -1;
        end
      end

      if (ready === 1'b1 && !ready_before && good_time < WindowTime)
        fail("READY rose without a window of one token");
      if (ready !== 1'b1 && good_time > ReadyLatency) fail("READY low on a ring of one token");
      if (ready === 1'b1 && bad_time > DropLatency) fail("READY high on a faulty ring");
      if (bad_time > DropLatency) fail("faulty ring not preset");
      if (preset === 1'b1 && !preset_before) begin
        preset_rises++;
        if (rstn && $realtime - last_en_low > 3 * RefPeriod && $realtime - last_bad > DropLatency)
          fail("PRESET rose on a ring of one token");
      end
    end

    ready_before  = (ready === 1'b1);
    preset_before = (preset === 1'b1);
  end

  // scenario steps
  task automatic cycles(input real count);
    #(count * RefPeriod);
  endtask

  task automatic expect_ready(input logic level, input string scenario);
    if (ready !== level) fail($sformatf("%s: READY %b, expected %b", scenario, ready, level));
  endtask

  task automatic inject(input logic [7:0] pattern, input string scenario);
    int rises;
    step = scenario;
    rises = preset_rises;
    @(posedge master);
    #(slot / 4);
    tokens = pattern;
    cycles(40);
    if (preset_rises == rises) fail($sformatf("%s: no preset", scenario));
    cycles(24);
    expect_ready(1'b1, scenario);
  endtask

  task automatic hold_stuck(input logic [7:0] pattern, input string scenario);
    int rises;
    step = scenario;
    rises = preset_rises;
    stuck = 1'b1;
    tokens = pattern;
    cycles(100);
    expect_ready(1'b0, scenario);
    if (preset_rises - rises < 3) fail($sformatf("%s: %0d presets in 100 cycles", scenario, preset_rises - rises));
    stuck = 1'b0;
    cycles(60);
    expect_ready(1'b1, {scenario, ", released"});
  endtask

  task automatic stop_clock(input real stopped, input logic [7:0] lost, input string scenario);
    step = scenario;
    @(posedge master);
    clock_on = 1'b0;
    #(slot);
    tokens = lost;
    lost_pattern = lost;
    cycles(stopped);
    clock_on = 1'b1;
    cycles(60);
    expect_ready(1'b1, scenario);
  endtask

  task automatic run_at(input real flo);
    slot = 1.0e9 / (8 * flo);

    // reset released mid-cycle, EN already high
    step = "start from reset";
    en = 1'b1;
    rstn = 1'b0;
    cycles(2.3);
    rstn = 1'b1;
    cycles(25);
    expect_ready(1'b1, "start from reset");

    // reset in the middle of a count
    step = "reset mid-count";
    cycles(7.4);
    rstn = 1'b0;
    #3;
    if (preset !== 1'b1 || ready !== 1'b0) fail("reset mid-count: outputs not reset at once");
    cycles(1.6);
    rstn = 1'b1;
    cycles(8.2);
    rstn = 1'b0;
    cycles(1.1);
    rstn = 1'b1;
    cycles(25);
    expect_ready(1'b1, "reset mid-count");

    // EN low while ready, a short EN drop, and EN low mid-count
    step = "EN toggled";
    en = 1'b0;
    cycles(4.3);
    expect_ready(1'b0, "EN low");
    en = 1'b1;
    cycles(25);
    expect_ready(1'b1, "EN high again");
    en = 1'b0;
    cycles(0.5);
    en = 1'b1;
    cycles(9.1);
    en = 1'b0;
    cycles(2.7);
    en = 1'b1;
    cycles(25);
    expect_ready(1'b1, "EN toggled");

    // faults in a running ring
    inject(8'b0000_0000, "no token");
    inject(8'b0001_0001, "two tokens");
    inject(8'b0010_0101, "three tokens");
    inject(8'b0000_0011, "adjacent pair");
    inject(8'b1111_1110, "single gap");

    // faults that outlast the preset
    hold_stuck(8'b0000_0000, "no token held");
    hold_stuck(8'b0100_0100, "two tokens held");
    hold_stuck(8'b0000_0110, "adjacent pair held");
    hold_stuck(8'b1101_1111, "single gap held");

    // clock stopped and restarted
    stop_clock(3, 8'b0000_0000, "clock stop, no token");
    stop_clock(50, 8'b0001_0001, "long clock stop, two tokens");
    stop_clock(0.4, 8'b0000_0011, "short clock stop, adjacent pair");

    // clock that starts after EN
    step = "late clock";
    en = 1'b0;
    cycles(3);
    clock_on = 1'b0;
    lost_pattern = 8'b0100_0001;
    cycles(2);
    en = 1'b1;
    cycles(70);
    expect_ready(1'b0, "late clock, stopped");
    clock_on = 1'b1;
    cycles(60);
    expect_ready(1'b1, "late clock, started");
    lost_pattern = 8'b0000_0000;
  endtask

  initial begin
    rstn = 1'b0;
    run_at(300.0e6);
    run_at(433.92e6);
    run_at(450.0e6);

    // no clock from reset
    step = "no clock from reset";
    rstn = 1'b0;
    clock_on = 1'b0;
    cycles(2.5);
    rstn = 1'b1;
    cycles(80);
    expect_ready(1'b0, "no clock from reset");
    clock_on = 1'b1;
    cycles(60);
    expect_ready(1'b1, "clock after reset");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
