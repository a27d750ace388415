`timescale 1ns / 1ps

module selftest_seq_tb;

  localparam int PERIOD_NS = 1000;
  localparam int WINDOW_CYCLES = 40;
  localparam int IDLE_CYCLES = 8;
  localparam logic [6:0] CODE_LOW = 7'd1;
  localparam logic [6:0] CODE_HIGH = 7'd100;
  localparam int OBSERVED_CYCLES = 170;
  localparam int SEGMENTS = 5;
  localparam int WATCHDOG_CYCLES = 10000;
  localparam int RESET_X_CYCLES = 20;
  localparam int RESET_RANDOM_CYCLES = 200;

  int failures = 0;
  int unknown_outputs = 0;

  logic clk = 1'b0;
  always #(PERIOD_NS / 2) clk = ~clk;

  // sequencer and analog side for the functional cases
  logic test = 1'b0;
  logic en_lv = 1'b1;
  logic ok_lo, ok_hi, load_flag;
  logic arm, sink_en, pass, done;
  logic [6:0] code;

  logic sink_dead, flag_stuck_high, sink_stays_high;
  logic ok_lo_stuck_low, ok_hi_stuck_high;
  logic [1:0] awake_disarmed;
  logic [2:0] upset;
  int recovery_lo_ns, recovery_hi_ns, flag_delay_ns;

  selftest_seq dut (
      .clk(clk),
      .test(test),
      .en_lv(en_lv),
      .ok_lo(ok_lo),
      .ok_hi(ok_hi),
      .load_flag(load_flag),
      .arm(arm),
      .sink_en(sink_en),
      .code(code),
      .pass(pass),
      .done(done)
  );

  analog_side analog (
      .arm(arm),
      .sink_en(sink_en),
      .code(code),
      .sink_dead(sink_dead),
      .flag_stuck_high(flag_stuck_high),
      .sink_stays_high(sink_stays_high),
      .ok_lo_stuck_low(ok_lo_stuck_low),
      .ok_hi_stuck_high(ok_hi_stuck_high),
      .awake_disarmed(awake_disarmed),
      .upset(upset),
      .recovery_lo_ns(recovery_lo_ns),
      .recovery_hi_ns(recovery_hi_ns),
      .flag_delay_ns(flag_delay_ns),
      .ok_lo(ok_lo),
      .ok_hi(ok_hi),
      .load_flag(load_flag)
  );

  // reset test, with one sequencer held by TEST and one by EN_LV from time zero
  logic [3:0] held_by_test, held_by_en_lv;
  logic [6:0] code_by_test, code_by_en_lv;
  logic [3:0] inputs_by_test, inputs_by_en_lv;
  logic test_low = 1'b0;
  logic en_lv_low = 1'b0;

  selftest_seq reset_by_test (
      .clk(clk),
      .test(test_low),
      .en_lv(inputs_by_test[3]),
      .ok_lo(inputs_by_test[0]),
      .ok_hi(inputs_by_test[1]),
      .load_flag(inputs_by_test[2]),
      .arm(held_by_test[0]),
      .sink_en(held_by_test[1]),
      .code(code_by_test),
      .pass(held_by_test[2]),
      .done(held_by_test[3])
  );

  selftest_seq reset_by_en_lv (
      .clk(clk),
      .test(inputs_by_en_lv[3]),
      .en_lv(en_lv_low),
      .ok_lo(inputs_by_en_lv[0]),
      .ok_hi(inputs_by_en_lv[1]),
      .load_flag(inputs_by_en_lv[2]),
      .arm(held_by_en_lv[0]),
      .sink_en(held_by_en_lv[1]),
      .code(code_by_en_lv),
      .pass(held_by_en_lv[2]),
      .done(held_by_en_lv[3])
  );

  // reference model of the sequence, from the pins alone: a start is the second clock edge that sees
  // TEST and EN_LV high after reset, and every input reaches the checks two clock edges after it is
  // sampled, through the synchroniser
  localparam int SAMPLE_CYCLES = 4;
  localparam int START_EDGES = 3;
  localparam int LAST_CHECK = IDLE_CYCLES + 3 * WINDOW_CYCLES;

  logic model_reset_n;
  assign model_reset_n = test & en_lv;

  int model_edges;
  logic model_good, model_pass, model_done;
  logic [2:0] seen_now, seen_1, seen_2;

  function automatic logic sample_wanted(input int check, input logic [2:0] seen);
    // seen is {load_flag, ok_hi, ok_lo}; check counts from 1 at the first cycle of the disarmed check
    if (check <= IDLE_CYCLES) return seen[1:0] == 2'b00;
    if (check <= IDLE_CYCLES + WINDOW_CYCLES) return seen == 3'b011;
    if (check <= IDLE_CYCLES + 2 * WINDOW_CYCLES) return seen == 3'b111;
    return seen == 3'b011;
  endfunction

  function automatic logic sampled(input int check);
    int window_end;
    if (check < 1 || check > LAST_CHECK) return 1'b0;
    window_end = check <= IDLE_CYCLES ? IDLE_CYCLES
               : IDLE_CYCLES + ((check - IDLE_CYCLES + WINDOW_CYCLES - 1) / WINDOW_CYCLES) * WINDOW_CYCLES;
    return check > window_end - SAMPLE_CYCLES;
  endfunction

  always @(posedge clk or negedge model_reset_n) begin
    if (!model_reset_n) begin
      model_edges = 0;
      model_good = 1'b1;
      model_pass = 1'b0;
      model_done = 1'b0;
      seen_1 = '0;
      seen_2 = '0;
    end else begin
      seen_now = {load_flag, ok_hi, ok_lo};
      model_edges++;
      if (sampled(model_edges - START_EDGES) && !sample_wanted(model_edges - START_EDGES, seen_2))
        model_good = 1'b0;
      if (model_edges - START_EDGES == LAST_CHECK + 1) begin
        model_pass = model_good;
        model_done = 1'b1;
      end
      seen_2 = seen_1;
      seen_1 = seen_now;
    end
  end

  // outputs recorded once a cycle, between clock edges
  logic arm_log[OBSERVED_CYCLES];
  logic sink_en_log[OBSERVED_CYCLES];
  logic [6:0] code_log[OBSERVED_CYCLES];
  logic pass_log[OBSERVED_CYCLES];
  logic done_log[OBSERVED_CYCLES];

  task automatic fail(input string name, input string message);
    failures++;
    $display("failure: %s: %s", name, message);
  endtask

  task automatic clear_faults;
    sink_dead = 1'b0;
    flag_stuck_high = 1'b0;
    sink_stays_high = 1'b0;
    ok_lo_stuck_low = 1'b0;
    ok_hi_stuck_high = 1'b0;
    awake_disarmed = '0;
    upset = '0;
    recovery_lo_ns = 5000;
    recovery_hi_ns = 5000;
    flag_delay_ns = 500;
  endtask

  task automatic hold_reset;
    test  = 1'b0;
    en_lv = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  // pins change 200 to 300 ns after a rising clock edge, away from both edges
  task automatic raise_test;
    @(posedge clk);
    #200 test = 1'b1;
  endtask

  task automatic observe;
    for (int i = 0; i < OBSERVED_CYCLES; i++) begin
      @(negedge clk);
      arm_log[i] = arm;
      sink_en_log[i] = sink_en;
      code_log[i] = code;
      pass_log[i] = pass;
      done_log[i] = done;
    end
  endtask

  task automatic check_cleared(input string name, input string when);
    if ({arm, sink_en, code, pass, done} !== '0)
      fail(name, $sformatf("%s: ARM %b SINK_EN %b CODE %0d PASS %b DONE %b, all must be 0", when, arm,
                           sink_en, code, pass, done));
  endtask

  function automatic string step_name(input logic [8:0] value);
    return $sformatf("(ARM %b, SINK_EN %b, CODE %0d)", value[8], value[7], value[6:0]);
  endfunction

  // disarmed check, low, high and low again windows, then done, as seen on the pins
  task automatic check_sequence(input string name, input logic intended_pass);
    logic expected_pass;
    logic [8:0] value;
    logic [8:0] segment_value[SEGMENTS];
    logic [8:0] wanted_value[SEGMENTS];
    int segment_start[SEGMENTS + 1];
    int segments;
    int length;
    int done_rise;
    int wrong;

    // the case is built to give intended_pass; the pins are judged against the model
    expected_pass = model_pass;
    if (!model_done)
      fail(name, "the reference model saw no whole sequence");
    else if (model_pass !== intended_pass)
      fail(name, $sformatf("the reference model gives PASS %b, but the case is built to give %b", model_pass,
                           intended_pass));

    wanted_value[0] = {1'b0, 1'b0, 7'd0};
    wanted_value[1] = {1'b1, 1'b1, CODE_LOW};
    wanted_value[2] = {1'b1, 1'b1, CODE_HIGH};
    wanted_value[3] = {1'b1, 1'b1, CODE_LOW};
    wanted_value[4] = {1'b0, 1'b0, 7'd0};

    segments = 0;
    for (int i = 0; i < OBSERVED_CYCLES; i++) begin
      value = {arm_log[i], sink_en_log[i], code_log[i]};
      if (segments == 0 || value !== segment_value[segments-1]) begin
        if (segments < SEGMENTS) begin
          segment_value[segments] = value;
          segment_start[segments] = i;
        end
        segments++;
      end
    end
    segment_start[SEGMENTS] = OBSERVED_CYCLES;

    if (segments != SEGMENTS) begin
      fail(name, $sformatf("ARM, SINK_EN and CODE take %0d steps, not %0d", segments, SEGMENTS));
    end else begin
      for (int k = 0; k < SEGMENTS; k++) begin
        length = segment_start[k+1] - segment_start[k];
        if (segment_value[k] !== wanted_value[k])
          fail(name, $sformatf("step %0d is %s, not %s", k, step_name(segment_value[k]),
                               step_name(wanted_value[k])));
        else if (k >= 1 && k <= 3 && length != WINDOW_CYCLES)
          fail(name, $sformatf("window %0d lasts %0d cycles, not %0d", k, length, WINDOW_CYCLES));
      end
      // the start synchroniser and the output register add up to four cycles to the disarmed check
      length = segment_start[1];
      if (length < IDLE_CYCLES || length > IDLE_CYCLES + 6)
        fail(name, $sformatf("ARM rises %0d cycles after the start, not %0d to %0d", length,
                             IDLE_CYCLES, IDLE_CYCLES + 6));
    end

    done_rise = OBSERVED_CYCLES;
    for (int i = OBSERVED_CYCLES - 1; i >= 0; i--) if (done_log[i] === 1'b1) done_rise = i;
    if (done_rise == OBSERVED_CYCLES) begin
      fail(name, "DONE never rises");
    end else begin
      wrong = -1;
      for (int i = OBSERVED_CYCLES - 1; i >= 0; i--) if (done_log[i] !== (i >= done_rise)) wrong = i;
      if (wrong >= 0)
        fail(name, $sformatf("DONE is %b at cycle %0d after rising at cycle %0d", done_log[wrong], wrong,
                             done_rise));
      if (segments == SEGMENTS && done_rise != segment_start[SEGMENTS-1])
        fail(name, $sformatf("DONE rises at cycle %0d but the last window ends at cycle %0d",
                             done_rise, segment_start[SEGMENTS-1]));
    end

    wrong = -1;
    for (int i = OBSERVED_CYCLES - 1; i >= 0; i--)
      if (pass_log[i] !== (i < done_rise ? 1'b0 : expected_pass)) wrong = i;
    if (wrong >= 0 && wrong < done_rise)
      fail(name, $sformatf("PASS is %b at cycle %0d, before DONE", pass_log[wrong], wrong));
    else if (wrong >= 0)
      fail(name, $sformatf("PASS is %b at cycle %0d, expected %b", pass_log[wrong], wrong, expected_pass));

    $display("case %s: PASS %b, expected %b", name, pass_log[OBSERVED_CYCLES-1], expected_pass);
  endtask

  task automatic run_case(input string name, input logic expected_pass);
    hold_reset;
    raise_test;
    observe;
    check_sequence(name, expected_pass);
  endtask

  function automatic string upset_name(input int signal);
    case (signal)
      0: return "OK_LO";
      1: return "OK_HI";
      default: return "load flag";
    endcase
  endfunction

  function automatic string window_name(input int window);
    case (window)
      1: return "the low window";
      2: return "the high window";
      default: return "the last window";
    endcase
  endfunction

  // OK_LO low, OK_HI low or the flag inverted over the last 10 cycles of one window
  task automatic run_upset_case(input string name, input int window, input logic [2:0] which);
    hold_reset;
    raise_test;
    fork
      observe;
      begin
        @(posedge arm);
        repeat (window * WINDOW_CYCLES - 10) @(posedge clk);
        upset = which;
        repeat (10) @(posedge clk);
        upset = '0;
      end
    join
    check_sequence(name, 1'b0);
  endtask

  task automatic run_en_lv_pulse_case(input string name, input int cycles_before);
    hold_reset;
    raise_test;
    repeat (cycles_before) @(posedge clk);
    #300 en_lv = 1'b0;
    #10 check_cleared(name, "EN_LV low");
    repeat (2) begin
      @(negedge clk);
      check_cleared(name, "EN_LV low");
    end
    @(posedge clk);
    #200 en_lv = 1'b1;
    observe;
    check_sequence(name, 1'b1);
  endtask

  // a part that passes, then EN_LV pulses after DONE and the sink dies before the rerun
  task automatic run_en_lv_after_done_case(input string name);
    run_case({name, " first run"}, 1'b1);
    @(posedge clk);
    #300 en_lv = 1'b0;
    #10 check_cleared(name, "EN_LV low after DONE");
    sink_dead = 1'b1;
    @(posedge clk);
    #200 en_lv = 1'b1;
    observe;
    check_sequence(name, 1'b0);
  endtask

  task automatic run_test_low_case(input string name, input int cycles_before, input int low_ns);
    hold_reset;
    raise_test;
    repeat (cycles_before) @(posedge clk);
    #300 test = 1'b0;
    #10 check_cleared(name, "TEST low");
    if (low_ns > PERIOD_NS) begin
      repeat (low_ns / PERIOD_NS) begin
        @(negedge clk);
        check_cleared(name, "TEST low");
      end
      @(posedge clk);
      #200 test = 1'b1;
    end else begin
      #(low_ns - 10) test = 1'b1;
    end
    observe;
    check_sequence(name, 1'b1);
  endtask

  // TEST cannot rise again without falling, which resets, so the synchroniser is forced to show a
  // second rising edge mid-run
  task automatic force_start;
    #100 force dut.test_sync = 3'b011;
    @(posedge clk);
    #100 release dut.test_sync;
  endtask

  task automatic run_second_start_case(input string name);
    hold_reset;
    raise_test;
    fork
      observe;
      begin
        repeat (IDLE_CYCLES + 20) @(posedge clk);
        force_start;
        repeat (WINDOW_CYCLES) @(posedge clk);
        force_start;
      end
    join
    check_sequence(name, 1'b1);
  endtask

  // functional cases
  logic cases_done = 1'b0;
  initial begin
    clear_faults;
    run_case("good part", 1'b1);

    clear_faults;
    sink_dead = 1'b1;
    run_case("dead sink", 1'b0);

    clear_faults;
    flag_stuck_high = 1'b1;
    run_case("load flag stuck high", 1'b0);

    clear_faults;
    sink_stays_high = 1'b1;
    run_case("sink stays at the high code", 1'b0);

    clear_faults;
    ok_lo_stuck_low = 1'b1;
    run_case("OK_LO stuck at 0", 1'b0);

    clear_faults;
    ok_hi_stuck_high = 1'b1;
    run_case("OK_HI stuck at 1", 1'b0);

    clear_faults;
    awake_disarmed = 2'b01;
    run_case("OK_LO high while disarmed", 1'b0);

    clear_faults;
    awake_disarmed = 2'b11;
    run_case("comparators high while disarmed", 1'b0);

    for (int window = 1; window <= 3; window++) begin
      for (int signal = 0; signal < 3; signal++) begin
        clear_faults;
        run_upset_case($sformatf("%s wrong at the end of %s", upset_name(signal), window_name(window)),
                       window, 3'(1 << signal));
      end
    end

    // the sampled cycles see the pins two clock edges late, through the synchroniser, so an input that
    // settles 33 us after a load step passes and one that settles 34.5 us after fails
    clear_faults;
    recovery_lo_ns = 33000;
    recovery_hi_ns = 33000;
    flag_delay_ns  = 33000;
    run_case("inputs settled 33 us after each step", 1'b1);

    clear_faults;
    recovery_lo_ns = 34500;
    run_case("OK_LO settled 34.5 us after the step up", 1'b0);

    clear_faults;
    recovery_hi_ns = 34500;
    run_case("OK_HI settled 34.5 us after the step down", 1'b0);

    clear_faults;
    flag_delay_ns = 34500;
    run_case("load flag 34.5 us late", 1'b0);

    clear_faults;
    run_en_lv_pulse_case("EN_LV pulse in the high window", IDLE_CYCLES + 60);

    clear_faults;
    run_en_lv_pulse_case("EN_LV pulse in the last window", IDLE_CYCLES + 110);

    clear_faults;
    run_en_lv_after_done_case("EN_LV pulse after DONE");

    clear_faults;
    run_test_low_case("TEST low mid-test", IDLE_CYCLES + 70, 5000);

    clear_faults;
    run_test_low_case("TEST glitch of 150 ns", IDLE_CYCLES + 100, 150);

    clear_faults;
    run_second_start_case("second start while running");

    cases_done = 1'b1;
  end

  // reset test
  logic [4:0] unknown_by_test = '0;
  logic [4:0] unknown_by_en_lv = '0;
  logic reset_test_done = 1'b0;

  function automatic string output_name(input int index);
    case (index)
      0: return "arm";
      1: return "sink_en";
      2: return "code";
      3: return "pass";
      default: return "done";
    endcase
  endfunction

  task automatic check_known;
    logic [4:0] unknown;
    unknown = {$isunknown(held_by_test[3]), $isunknown(held_by_test[2]), $isunknown(code_by_test),
               $isunknown(held_by_test[1]), $isunknown(held_by_test[0])};
    for (int k = 0; k < 5; k++) begin
      if (unknown[k] && !unknown_by_test[k]) begin
        unknown_by_test[k] = 1'b1;
        unknown_outputs++;
        $display("unknown: %s with TEST low at %0t", output_name(k), $time);
      end
    end
    unknown = {$isunknown(held_by_en_lv[3]), $isunknown(held_by_en_lv[2]), $isunknown(code_by_en_lv),
               $isunknown(held_by_en_lv[1]), $isunknown(held_by_en_lv[0])};
    for (int k = 0; k < 5; k++) begin
      if (unknown[k] && !unknown_by_en_lv[k]) begin
        unknown_by_en_lv[k] = 1'b1;
        unknown_outputs++;
        $display("unknown: %s with EN_LV low at %0t", output_name(k), $time);
      end
    end
  endtask

  integer seed = 7;
  initial begin
    inputs_by_test  = 'x;
    inputs_by_en_lv = 'x;
    repeat (RESET_X_CYCLES) begin
      @(negedge clk);
      check_known;
    end
    repeat (RESET_RANDOM_CYCLES) begin
      @(posedge clk);
      #250;
      inputs_by_test  = $random(seed);
      inputs_by_en_lv = $random(seed);
      @(negedge clk);
      check_known;
    end
    reset_test_done = 1'b1;
  end

  // summary
  initial begin
    wait (cases_done && reset_test_done);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of logic bench");
    $finish;
  end

  initial begin
    #(longint'(WATCHDOG_CYCLES) * PERIOD_NS);
    $display("watchdog: the bench ran %0d cycles without finishing", WATCHDOG_CYCLES);
    $fatal(1);
  end

endmodule
