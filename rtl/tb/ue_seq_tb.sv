`timescale 10ns/10ns

// Self-checking testbench of ue_seq around the behavioural channel
module ue_seq_tb;

  // Expected sequence, in rising clock edges after PD's release. The first two
  // edges pass the synchroniser and the third is the counter's first, so RST_PR
  // rises on edge 3 and falls on edge 13 (10 periods), EN_DET rises on edge 63
  // (50 periods after RST_PR falls) and VALID on edge 68 (5 periods later).
  localparam int SYNC_EDGES    = 2;
  localparam int RESET_CYCLES  = 10;
  localparam int SETTLE_CYCLES = 50;
  localparam int ENABLE_CYCLES = 5;
  localparam int RESET_EDGE    = SYNC_EDGES + 1;
  localparam int RELEASE_EDGE  = RESET_EDGE + RESET_CYCLES;
  localparam int ENABLE_EDGE   = RELEASE_EDGE + SETTLE_CYCLES;
  localparam int VALID_EDGE    = ENABLE_EDGE + ENABLE_CYCLES;

  // Time steps of 10 ns
  localparam int US     = 100;
  localparam int MS     = 1000 * US;
  localparam int PERIOD = 10 * US;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic pd;
  logic pha = 1'b0, phb = 1'b0, phc = 1'b0;
  logic stray_r = 1'b0, stray_l = 1'b0;
  logic channel_mr, channel_ml;
  logic mr, ml;
  logic rst_pr, en_det, valid, mot_r, mot_l;

  // Stray pulses go straight onto MR and ML, as from a disturbed channel
  assign mr = channel_mr || stray_r;
  assign ml = channel_ml || stray_l;

  ue_channel_model channel (
    .rst_pr, .en_det, .pha, .phb, .phc, .mr(channel_mr), .ml(channel_ml)
  );

  ue_seq dut (.clk, .pd, .mr, .ml, .rst_pr, .en_det, .valid, .mot_r, .mot_l);

  // Clock, 100 kHz while clock_on is set
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = !clk;
  end

  // Reference: rising clock edges that found PD low since its last release
  int  edges = 0;
  time last_rise = 0;

  always @(posedge clk) begin
    last_rise = $time;
    if (pd === 1'b0) edges++;
  end

  always @(posedge pd) edges = 0;

  function logic [2:0] wanted(input int count, input logic down);
    if (down !== 1'b0) return 3'b000;
    return {count >= VALID_EDGE, count >= ENABLE_EDGE, count >= RESET_EDGE && count < RELEASE_EDGE};
  endfunction

  // Checks
  int checks = 0;
  int failures = 0;

  task fail(input string text);
    failures++;
    $display("FAIL at %0.2f us: %s", $realtime / US, text);
  endtask

  task compare(input string name, input logic got, input logic expected, input string where);
    checks++;
    if (got !== expected)
      fail($sformatf("%s is %b, expected %b (%s, edge %0d)", name, got, expected, where, edges));
  endtask

  task check_outputs(input string where);
    logic [2:0] expected;
    expected = wanted(edges, pd);
    compare("RST_PR", rst_pr, expected[0], where);
    compare("EN_DET", en_det, expected[1], where);
    compare("VALID", valid, expected[2], where);
    compare("MOT_R", mot_r, expected[2] && mr, where);
    compare("MOT_L", mot_l, expected[2] && ml, where);
  endtask

  // The strobe after a rising edge sits clear of the stimulus, which moves 3 us
  // after a rising edge or 2 us after a falling one.
  always @(posedge clk) begin
    #(US);
    check_outputs("1 us after a rising clock edge");
  end

  always @(negedge clk) check_outputs("at a falling clock edge");

  // The registered outputs move only on a rising clock edge, or as PD rises
  always @(rst_pr or en_det or valid) begin
    checks++;
    if (pd === 1'b0 && $time != last_rise)
      fail($sformatf("RST_PR EN_DET VALID went to %b%b%b away from a rising clock edge", rst_pr, en_det, valid));
  end

  // Motion gating on every change, and the gated pulses counted
  int  pulses_r = 0, pulses_l = 0;
  logic high_r = 1'b0, high_l = 1'b0;

  always @(mr or ml or valid or mot_r or mot_l) begin
    #1;
    checks++;
    if (mot_r !== (valid && mr) || mot_l !== (valid && ml))
      fail($sformatf("MOT_R MOT_L are %b%b with VALID %b, MR %b, ML %b", mot_r, mot_l, valid, mr, ml));
    if (mot_r === 1'b1 && !high_r) pulses_r++;
    if (mot_l === 1'b1 && !high_l) pulses_l++;
    high_r = mot_r === 1'b1;
    high_l = mot_l === 1'b1;
  end

  int counted_r = 0, counted_l = 0;

  task expect_pulses(input int right, input int left, input string where);
    checks++;
    if (pulses_r - counted_r != right || pulses_l - counted_l != left)
      fail($sformatf("%0d MOT_R and %0d MOT_L pulses %s, expected %0d and %0d",
                     pulses_r - counted_r, pulses_l - counted_l, where, right, left));
    counted_r = pulses_r;
    counted_l = pulses_l;
  endtask

  // Times of the outputs' rising edges
  time rose_rst_pr, rose_valid;

  always @(posedge rst_pr) rose_rst_pr = $time;
  always @(posedge valid) rose_valid = $time;

  // Stimulus helpers
  task automatic pass_edge(input logic rightward, input int transit);
    if (rightward) begin
      pha = !pha;
      #(transit) phb = !phb;
      #(transit) phc = !phc;
    end else begin
      phc = !phc;
      #(transit) phb = !phb;
      #(transit) pha = !pha;
    end
  endtask

  task stray(input int width);
    stray_r = 1'b1;
    #(width) stray_r = 1'b0;
    #(width) stray_l = 1'b1;
    #(width) stray_l = 1'b0;
  endtask

  // Until the given count, then 3 us on into that period
  task wait_edges(input int count);
    wait (edges >= count);
    #(3 * US);
  endtask

  task release_mid_cycle;
    @(negedge clk);
    #(2 * US) pd = 1'b0;
  endtask

  task power_down(input string phase);
    pd = 1'b1;
    #1;
    compare("RST_PR", rst_pr, 1'b0, {"at once after PD rose during ", phase});
    compare("EN_DET", en_det, 1'b0, {"at once after PD rose during ", phase});
    compare("VALID", valid, 1'b0, {"at once after PD rose during ", phase});
    compare("MOT_R", mot_r, 1'b0, {"at once after PD rose during ", phase});
    compare("MOT_L", mot_l, 1'b0, {"at once after PD rose during ", phase});
    #(2 * PERIOD);
    stray(2 * US);
    #(6 * PERIOD);
  endtask

  task stop_clock(input logic level);
    if (level) @(posedge clk);
    else @(negedge clk);
    clock_on = 1'b0;
  endtask

  // Clock stopped for 300 us: every output holds, and strays pass only with VALID
  task hold_stopped(input string where);
    logic [2:0] held;
    held = {valid, en_det, rst_pr};
    repeat (10) begin
      #(10 * US);
      check_outputs({"clock stopped ", where});
      stray(3 * US);
    end
    compare("RST_PR", rst_pr, held[0], {"held with the clock stopped ", where});
    compare("EN_DET", en_det, held[1], {"held with the clock stopped ", where});
    compare("VALID", valid, held[2], {"held with the clock stopped ", where});
  endtask

  task expect_wake_time(input time release_at, input time delay, input string where);
    checks++;
    if (rose_valid - release_at != delay)
      fail($sformatf("VALID rose %0.2f us after PD's release %s, expected %0.2f us",
                     real'(rose_valid - release_at) / US, where, real'(delay) / US));
  endtask

  time released;

  initial begin
    pd = 1'b1;
    clock_on = 1'b1;

    // The reference's counts hold only for the parameters it was written for
    checks++;
    if (dut.RESET_CYCLES != RESET_CYCLES || dut.SETTLE_CYCLES != SETTLE_CYCLES
        || dut.ENABLE_CYCLES != ENABLE_CYCLES)
      fail($sformatf("ue_seq counts %0d, %0d and %0d cycles, the testbench expects %0d, %0d and %0d",
                     dut.RESET_CYCLES, dut.SETTLE_CYCLES, dut.ENABLE_CYCLES,
                     RESET_CYCLES, SETTLE_CYCLES, ENABLE_CYCLES));

    // Power-down from the start, with stray motion
    #(5 * PERIOD);
    stray(5 * US);
    expect_pulses(0, 0, "in power-down from the start");

    // Whole wake-up, released 2 us after a falling edge: strays in reset and in
    // the settle, and an edge whose MR pulse starts in the enable wait and
    // overlaps VALID's rise
    release_mid_cycle();
    released = $time;
    wait_edges(6);
    stray(5 * US);
    wait_edges(30);
    stray(5 * US);
    wait_edges(ENABLE_EDGE - 9);
    pass_edge(1'b1, 100 * US);
    wait_edges(VALID_EDGE + 10);
    expect_pulses(1, 0, "from an MR pulse that VALID's rise cuts into");
    expect_wake_time(released, 3 * US + (VALID_EDGE - 1) * PERIOD, "in the first wake-up");

    // Four edges, 100 us transit: bright and dark, A to C and C to A. Edges are
    // 1 ms apart, because an edge that follows within 2T + W_off' correlates with
    // the OFF pulse that the one before left at the far location.
    #(1 * MS);
    pass_edge(1'b1, 100 * US);
    #(1 * MS);
    pass_edge(1'b1, 100 * US);
    #(1 * MS);
    pass_edge(1'b0, 100 * US);
    #(1 * MS);
    pass_edge(1'b0, 100 * US);
    #(1 * MS);
    expect_pulses(2, 2, "from four edges at 100 us transit");

    // Faster edges, 20 us transit
    pass_edge(1'b0, 20 * US);
    #(1 * MS);
    pass_edge(1'b1, 20 * US);
    #(1 * MS);
    expect_pulses(1, 1, "from two edges at 20 us transit");

    // Power-down in each phase, each followed by a whole wake-up
    power_down("VALID");
    expect_pulses(0, 0, "in power-down after VALID");

    release_mid_cycle();
    wait_edges(RESET_EDGE + 5);
    power_down("RST_PR");

    release_mid_cycle();
    wait_edges(RELEASE_EDGE + 25);
    power_down("the settle");

    release_mid_cycle();
    wait_edges(ENABLE_EDGE + 2);
    power_down("the enable wait");
    expect_pulses(0, 0, "through power-downs before VALID");

    // Power-down in the middle of an MR pulse
    release_mid_cycle();
    released = $time;
    wait_edges(VALID_EDGE + 5);
    expect_wake_time(released, 3 * US + (VALID_EDGE - 1) * PERIOD, "after power-down in the enable wait");
    fork
      pass_edge(1'b1, 100 * US);
    join_none
    wait (mr === 1'b1);
    #(20 * US);
    power_down("an MR pulse");
    expect_pulses(1, 0, "from an MR pulse cut by power-down");

    // Release 10 ns before a rising edge: the synchroniser takes that edge
    @(negedge clk);
    #(PERIOD / 2 - 1) pd = 1'b0;
    released = $time;
    wait_edges(RESET_EDGE);
    checks++;
    if (rose_rst_pr - released != 2 * PERIOD + 1)
      fail($sformatf("RST_PR rose %0d steps after a release just before an edge, expected %0d",
                     rose_rst_pr - released, 2 * PERIOD + 1));
    wait_edges(VALID_EDGE + 2);
    expect_wake_time(released, 1 + (VALID_EDGE - 1) * PERIOD, "from a release just before an edge");
    power_down("VALID, before a release near an edge");

    // Release 10 ns after a rising edge: the synchroniser takes the next one
    @(posedge clk);
    #1 pd = 1'b0;
    released = $time;
    wait_edges(RESET_EDGE);
    checks++;
    if (rose_rst_pr - released != 3 * PERIOD - 1)
      fail($sformatf("RST_PR rose %0d steps after a release just after an edge, expected %0d",
                     rose_rst_pr - released, 3 * PERIOD - 1));
    wait_edges(VALID_EDGE + 2);
    expect_wake_time(released, VALID_EDGE * PERIOD - 1, "from a release just after an edge");
    power_down("VALID, after a release near an edge");
    expect_pulses(0, 0, "through releases near an edge");

    // Clock stopped low during RST_PR, then high during the settle
    release_mid_cycle();
    wait_edges(RESET_EDGE + 3);
    stop_clock(1'b0);
    hold_stopped("during RST_PR");
    pass_edge(1'b1, 20 * US);
    clock_on = 1'b1;
    wait_edges(RELEASE_EDGE + 20);
    stop_clock(1'b1);
    hold_stopped("during the settle");
    pass_edge(1'b0, 20 * US);
    clock_on = 1'b1;
    wait_edges(ENABLE_EDGE + 2);
    stop_clock(1'b0);
    hold_stopped("during the enable wait");
    clock_on = 1'b1;
    expect_pulses(0, 0, "with the clock stopped before VALID");

    // Clock stopped during VALID: motion still passes, one edge each way and
    // the ten strays of the hold on each line
    wait_edges(VALID_EDGE + 3);
    stop_clock(1'b0);
    pass_edge(1'b1, 100 * US);
    #(1 * MS);
    pass_edge(1'b0, 100 * US);
    #(1 * MS);
    hold_stopped("during VALID");
    expect_pulses(11, 11, "with the clock stopped during VALID");

    // Power-down and release with the clock stopped: nothing moves until it runs
    power_down("VALID with the clock stopped");
    pd = 1'b0;
    hold_stopped("after a release");
    expect_pulses(0, 0, "after a release with the clock stopped");
    released = $time;
    clock_on = 1'b1;
    wait_edges(VALID_EDGE + 2);
    checks++;
    if (rose_valid <= released)
      fail("VALID did not rise again once the clock ran after a release");
    pass_edge(1'b1, 100 * US);
    #(1 * MS);
    expect_pulses(1, 0, "after the wake-up with a late clock");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A testbench that hangs must not end quietly
  initial begin
    #(200 * MS);
    $display("testbench timed out at %0.2f us", $realtime / US);
    $fatal(1);
  end

endmodule
