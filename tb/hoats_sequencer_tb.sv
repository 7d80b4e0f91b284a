// Self-checking testbench of the select sequencer against a cycle model of its rules.
`timescale 1ns / 1ps

module sequencer_harness #(
    parameter string NAME = "product",
    parameter bit DEFAULTS = 1'b1,  // the RTL's own counts, which must equal those below
    parameter int BBM = 10,
    parameter int STARTUP = 300,
    parameter int SETTLE = 106,
    parameter int RECOVER = 96,
    parameter int unsigned SEED = 32'h1b873593
) (
    input  logic clk,
    input  logic rst_n,
    output int   failures
);

  localparam logic [4:0] HUB = 5'b10000;
  localparam int REPORTED = 10;  // messages printed for each kind of failure
  localparam int RUN_DELAY = STARTUP > RECOVER ? STARTUP : RECOVER;
  localparam int READY_DELAY = RUN_DELAY > BBM + 1 + SETTLE ? RUN_DELAY : BBM + 1 + SETTLE;  // alive to ready
  localparam int PULSE_ODDS = 2000;  // cycles per alive pulse shorter than a period, on average

  logic enable, alive, sensor_en, ready;
  logic [2:0] sel;
  logic [4:0] switch_on;

  if (DEFAULTS) begin : dut
    hoats_sequencer sequencer (.*);
  end else begin : dut
    hoats_sequencer #(
        .BBM_CYCLES(BBM),
        .STARTUP_CYCLES(STARTUP),
        .SETTLE_CYCLES(SETTLE),
        .RECOVER_CYCLES(RECOVER)
    ) sequencer (.*);
  end

  // RANDOM SOURCE
  int unsigned random_state = SEED;

  function automatic int unsigned xorshift(input int unsigned state);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic int unsigned draw(input int unsigned low, input int unsigned high);
    random_state = xorshift(random_state);
    return low + random_state % (high - low + 1);
  endfunction

  function automatic int unsigned enable_hold(input logic level);
    int unsigned roll = draw(1, 100);
    if (level) begin
      if (roll <= 20) return draw(1, BBM + 2);
      if (roll <= 40) return draw(BBM, READY_DELAY);
      return draw(READY_DELAY, 5 * READY_DELAY);
    end
    if (roll <= 50) return draw(1, BBM + 2);
    return draw(BBM, 3 * BBM + STARTUP / 4);
  endfunction

  function automatic int unsigned select_hold();
    int unsigned roll = draw(1, 100);
    if (roll <= 30) return draw(1, BBM + 2);
    if (roll <= 60) return draw(BBM, BBM + SETTLE);
    return draw(BBM + SETTLE, 4 * READY_DELAY);
  endfunction

  function automatic int unsigned alive_hold(input logic level);
    int unsigned roll = draw(1, 100);
    if (level) begin
      if (roll <= 30) return draw(1, STARTUP);
      return draw(STARTUP, 8 * READY_DELAY);
    end
    if (roll <= 60) return draw(1, 4);
    return draw(4, STARTUP);
  endfunction

  function automatic logic [2:0] new_select();
    return draw(1, 100) <= 15 ? 3'(draw(5, 7)) : 3'(draw(0, 4));
  endfunction

  // MODEL
  // Every input is sampled at the rising edge and every output changes there. A count that
  // gates ready starts at the first edge that sees its condition and passes COUNT cycles later.
  int unsigned cycle;
  logic alive_first, alive_seen;  // the model's own synchroniser
  logic alive_dropped;  // alive fell since the last edge, which clears the synchroniser at once
  logic was_enabled;
  logic [2:0] goal;  // select to close after the gap, 5 to 7 for the hub's own switch
  int unsigned opened_at, run_from, recover_from, settle_from;
  logic running, run_counting, recover_counting, settling, settle_counting, change;
  logic expected_sensor_en, expected_ready;
  logic [4:0] expected_switch, previous_switch;

  // DIRECT TRACKERS AND COVERAGE
  int unsigned run_edges, alive_edges, closed_edges, open_cycles, enabled_edges, held_edges;
  logic [4:0] last_switch;
  logic last_alive, last_ready;
  logic [2:0] last_sel;
  int unsigned ready_rises, alive_drops_at_ready, pulses_at_ready, gap_selects, out_of_range, hub_parks;
  int unsigned short_enables, long_enables, enables_in_gap;
  int unsigned model_errors, overlap_errors, gap_errors, ready_errors, enable_errors, park_errors;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle = 0;
      alive_first = 1'b0;
      alive_seen = 1'b0;
      alive_dropped = 1'b0;
      was_enabled = 1'b0;
      goal = 3'd4;
      opened_at = 0;
      run_counting = 1'b0;
      recover_counting = 1'b0;
      settle_counting = 1'b0;
      expected_sensor_en = 1'b0;
      expected_switch = '0;
      expected_ready = 1'b0;
      run_edges = 0;
      alive_edges = 0;
      closed_edges = 0;
      enabled_edges = 0;
      held_edges = 0;
      last_alive = 1'b1;
      last_sel = 3'd0;
    end else begin
      cycle++;
      if (alive_dropped || !alive) begin
        alive_first = 1'b0;
        alive_seen = 1'b0;
      end
      alive_dropped = 1'b0;

      // coverage, against the outputs before this edge
      if (ready && last_alive && !alive) alive_drops_at_ready++;
      if (enable && was_enabled && sel != last_sel && switch_on == '0) gap_selects++;
      if (enable && !was_enabled && switch_on == '0) enables_in_gap++;
      if (enable && sel > 3'd4 && (!was_enabled || sel != last_sel)) out_of_range++;
      if (!enable && was_enabled && enabled_edges < BBM) short_enables++;
      if (!enable && was_enabled && enabled_edges > READY_DELAY) long_enables++;
      enabled_edges = enable ? enabled_edges + 1 : 0;
      held_edges = enable && was_enabled && sel == last_sel ? held_edges + 1 : (enable ? 1 : 0);
      if (sel > 3'd4 && held_edges == BBM + 1) hub_parks++;
      last_alive = alive;
      last_sel = sel;

      // direct counts of the conditions for ready
      running = enable && alive_seen;
      run_edges = running ? run_edges + 1 : 0;
      alive_edges = alive_seen ? alive_edges + 1 : 0;
      closed_edges = running && switch_on != '0 ? closed_edges + 1 : 0;

      // switches: a change of enable or of the select opens them all for the gap
      previous_switch = expected_switch;
      change = enable != was_enabled || (enable && sel != goal);
      if (change) begin
        expected_switch = '0;
        opened_at = cycle;
        goal = enable ? sel : 3'd4;
      end else if (expected_switch == '0 && cycle - opened_at >= BBM) begin
        expected_switch = goal <= 3'd4 ? 5'b00001 << goal : HUB;
      end

      // start-up count while enable and alive, settle count while a switch is closed
      if (!running) run_counting = 1'b0;
      else if (!run_counting) begin
        run_counting = 1'b1;
        run_from = cycle;
      end
      if (!alive_seen) recover_counting = 1'b0;
      else if (!recover_counting) begin
        recover_counting = 1'b1;
        recover_from = cycle;
      end
      settling = running && !change && previous_switch != '0;
      if (!settling) settle_counting = 1'b0;
      else if (!settle_counting) begin
        settle_counting = 1'b1;
        settle_from = cycle;
      end

      expected_sensor_en = enable;
      expected_ready = run_counting && cycle - run_from >= STARTUP
                       && recover_counting && cycle - recover_from >= RECOVER
                       && settle_counting && cycle - settle_from >= SETTLE && goal <= 3'd4;
      was_enabled = enable;
      alive_seen = alive_first;
      alive_first = alive;
    end
  end

  always @(negedge alive) alive_dropped = 1'b1;

  // CHECKS AND STIMULUS
  // Inputs change on the falling edge, after the outputs of the last rising edge are checked.
  int unsigned enable_left, select_left, alive_left;

  task automatic fail(inout int unsigned kind_count, input string message);
    failures++;
    kind_count++;
    if (kind_count <= REPORTED) $display("%s cycle %0d: %s", NAME, cycle, message);
  endtask

  initial begin
    failures = 0;
    {model_errors, overlap_errors, gap_errors, ready_errors, enable_errors, park_errors} = '0;
    {ready_rises, alive_drops_at_ready, pulses_at_ready, gap_selects, out_of_range, hub_parks} = '0;
    {short_enables, long_enables, enables_in_gap} = '0;
  end

  always @(negedge clk) begin
    if (!rst_n) begin
      enable <= 1'b0;
      alive <= 1'b1;
      sel <= new_select();
      enable_left = draw(1, 2 * BBM);
      select_left = select_hold();
      alive_left = alive_hold(1'b1);
      last_switch = switch_on;
      last_ready = ready;
      open_cycles = switch_on == '0 ? open_cycles + 1 : 0;  // reset holds every switch open
    end else begin
      // outputs against the model
      if (sensor_en !== expected_sensor_en)
        fail(model_errors, $sformatf("sensor_en %b, model %b", sensor_en, expected_sensor_en));
      if (switch_on !== expected_switch)
        fail(model_errors, $sformatf("switch_on %b, model %b", switch_on, expected_switch));
      if (ready !== expected_ready)
        fail(model_errors, $sformatf("ready %b, model %b", ready, expected_ready));

      // never two switches closed
      if ($countones(switch_on) > 1 || $isunknown(switch_on))
        fail(overlap_errors, $sformatf("switch_on %b", switch_on));

      // a switch closes only after all have been open for the gap
      if (switch_on == '0) open_cycles++;
      else if (switch_on != last_switch) begin
        if (last_switch != '0)
          fail(gap_errors, $sformatf("switch_on %b to %b with no gap", last_switch, switch_on));
        else if (open_cycles < BBM)
          fail(gap_errors, $sformatf("switch_on %b after a gap of %0d cycles", switch_on, open_cycles));
        open_cycles = 0;
      end
      last_switch = switch_on;
      if (ready && !last_ready) ready_rises++;
      last_ready = ready;

      // ready only with enable, alive, a closed switch and every count passed
      if (ready === 1'b1 && !(running && switch_on != '0 && run_edges > STARTUP && alive_edges > RECOVER
                              && closed_edges > SETTLE))
        fail(ready_errors, $sformatf(
             "ready with enable %b, alive %b, switch_on %b, %0d running, %0d alive and %0d closed cycles",
             enable, alive_seen, switch_on, run_edges, alive_edges, closed_edges));

      // a select of 5 to 7 closes the hub's own switch after the gap and never raises ready
      if (enable && sel > 3'd4 && held_edges > BBM && (switch_on !== HUB || ready !== 1'b0))
        fail(park_errors, $sformatf("switch_on %b, ready %b with select %0d held %0d cycles", switch_on, ready, sel,
                                    held_edges));

      // enable low drops sensor_en and ready at the first edge
      if (!enable && (sensor_en !== 1'b0 || ready !== 1'b0))
        fail(enable_errors, $sformatf("sensor_en %b, ready %b with enable low", sensor_en, ready));

      // next inputs
      if (--enable_left == 0) begin
        enable <= !enable;
        enable_left = enable_hold(!enable);
      end
      if (--select_left == 0) begin
        sel <= new_select();
        select_left = select_hold();
      end
      if (--alive_left == 0) begin
        alive <= !alive;
        alive_left = alive_hold(!alive);
      end
    end
  end

  // ALIVE PULSES SHORTER THAN A PERIOD
  // They start after the other inputs have settled and end before the next rising edge, so that
  // only the synchroniser's clear can see them. Their own random source keeps the other inputs'
  // sequence the same.
  int unsigned pulse_state = SEED ^ 32'h9e3779b9;

  function automatic int unsigned pulse_draw(input int unsigned low, input int unsigned high);
    pulse_state = xorshift(pulse_state);
    return low + pulse_state % (high - low + 1);
  endfunction

  always @(negedge clk) begin
    #1;
    if (rst_n && alive === 1'b1 && pulse_draw(1, PULSE_ODDS) == 1) begin
      if (ready) pulses_at_ready++;
      #(pulse_draw(1, 15)) alive = 1'b0;
      #(pulse_draw(2, 20)) alive = 1'b1;
    end
  end

  // COVERAGE
  // A case that the random inputs never reached counts as a failure.
  task automatic tally(input string event_name, input int unsigned count);
    $display("%s_%s = %0d", NAME, event_name, count);
    if (count == 0) begin
      failures++;
      $display("%s: no %s in %0d cycles", NAME, event_name, cycle);
    end
  endtask

  task automatic report();
    if (dut.sequencer.BBM_CYCLES != BBM || dut.sequencer.STARTUP_CYCLES != STARTUP
        || dut.sequencer.SETTLE_CYCLES != SETTLE || dut.sequencer.RECOVER_CYCLES != RECOVER) begin
      failures++;
      $display("%s: counts %0d, %0d, %0d and %0d in the RTL, %0d, %0d, %0d and %0d in the rules", NAME,
               dut.sequencer.BBM_CYCLES, dut.sequencer.STARTUP_CYCLES, dut.sequencer.SETTLE_CYCLES,
               dut.sequencer.RECOVER_CYCLES, BBM, STARTUP, SETTLE, RECOVER);
    end
    tally("ready_rises", ready_rises);
    tally("alive_drops_at_ready", alive_drops_at_ready);
    tally("pulses_at_ready", pulses_at_ready);
    tally("gap_selects", gap_selects);
    tally("out_of_range", out_of_range);
    tally("hub_parks", hub_parks);
    tally("short_enables", short_enables);
    tally("long_enables", long_enables);
    tally("enables_in_gap", enables_in_gap);
    $display("%s: %0d model, %0d overlap, %0d gap, %0d ready, %0d enable and %0d out-of-range failures", NAME,
             model_errors, overlap_errors, gap_errors, ready_errors, enable_errors, park_errors);
  endtask

endmodule


module hoats_sequencer_tb;

  localparam int CYCLES = 1_000_000;  // without +cycles

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  int cycles, count;

  always #50 clk = !clk;  // 10 MHz

  // A changed default in the RTL shows as a failure of the product's harness, which keeps the counts
  // of the rules. The short counts give many more sequences in the same run. Their settle count is
  // longer than the start-up count, so it decides when ready rises after enable, and their recovery
  // count is longer still, so it decides after alive returns. The product's counts let the start-up
  // count decide both.
  int product_failures, short_failures;

  sequencer_harness #(.NAME("product")) product (.clk, .rst_n, .failures(product_failures));

  sequencer_harness #(
      .NAME("short"),
      .DEFAULTS(1'b0),
      .BBM(3),
      .STARTUP(12),
      .SETTLE(30),
      .RECOVER(40),
      .SEED(32'hcc9e2d51)
  ) short (
      .clk,
      .rst_n,
      .failures(short_failures)
  );

  // RUN
  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = CYCLES;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    for (count = 0; count < cycles; count++) @(posedge clk);
    @(negedge clk);
    product.report();
    short.report();

    $display("failures = %0d", product_failures + short_failures);
    $display("cycles = %0d", count);
    $finish;
  end

endmodule
