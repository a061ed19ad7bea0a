`timescale 1ns/1ps

module seq_tb;
  parameter string TABLE = "tileclock.tbl";
  parameter int BAND = 0;

  localparam int READY_EDGE = 19;
  localparam int EDGE_BUDGET = 40;
  // a stopped ring shows as no clk_int edge within this much simulated time
  localparam realtime EDGE_WAIT_NS = 30.0;
  localparam realtime HOLD_NS = 40.0;
  // CLK may follow clk_int through the output buffer's delay
  localparam realtime SETTLE_NS = 1.0;
  localparam realtime POWER_UP_NS = 40.0;
  localparam realtime STEP_NS = 0.001;
  // a CLK high phase may differ from its clk_int high phase by this much
  localparam realtime WIDTH_TOLERANCE_NS = 0.005;

  real vdd = 1.8;
  real vc = 0.8;
  logic band1, band0;
  logic en;
  wire clk, ready;

  tileclock_model #(.TABLE(TABLE)) dut (
    .vdd(vdd), .vc(vc), .band1(band1), .band0(band0), .en(en), .clk(clk), .ready(ready)
  );

  int checks = 0;
  int failures = 0;
  string scenario = "power-up";

  // Icarus's $isunknown misreads concatenations, so an X or Z is found through the reduction
  function automatic bit known(input logic [4:0] levels);
    return (^levels) !== 1'bx;
  endfunction

  function automatic void check(input bit pass, input string name);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= 40)
        $display("FAIL %s (%s) at %0.3f ns", name, scenario, $realtime);
    end
  endfunction

  // clk_int edges
  int edges = 0;
  int rise_edge = 0;
  bit rise_enabled = 0;
  realtime rise_time = -1.0, fall_time = -1.0, high_ns = 0.0, period_ns = 0.0;

  // set at an EN fall in a low phase with the gate enable set: the next clk_int rise passes one pulse
  bit commit = 0;
  realtime commit_rise = -1.0;

  always @(posedge dut.clk_int)
    if (dut.clk_int === 1'b1) begin
      if (rise_time >= 0.0)
        period_ns = $realtime - rise_time;
      rise_time = $realtime;
      edges++;
      rise_edge = edges;
      rise_enabled = (en === 1'b1);
      if (commit) begin
        commit_rise = rise_time;
        commit = 0;
      end
    end

  realtime pulse_rise = -1.0, pulse_source = -1.0;
  int pulses = 0;
  int fall_pulses = 0;

  always @(negedge dut.clk_int)
    if (dut.clk_int === 1'b0 && rise_time >= 0.0) begin
      fall_time = $realtime;
      high_ns = fall_time - rise_time;
      #0;
      if ((rise_enabled && rise_edge >= READY_EDGE) || rise_time == commit_rise)
        check(pulse_source == rise_time, "CLK passes every clk_int pulse from READY on");
    end

  // CLK pulses
  always @(posedge clk)
    if (clk === 1'b1 && en !== 1'bx) begin
      #0;
      pulses++;
      check(dut.clk_int === 1'b1, "CLK rises within a clk_int high phase");
      check(pulse_source != rise_time, "one CLK pulse for each clk_int pulse");
      check((rise_enabled && rise_edge >= READY_EDGE) || rise_time == commit_rise,
            "no CLK pulse before READY");
      pulse_source = rise_time;
      pulse_rise = $realtime;
    end

  always @(negedge clk)
    if (clk === 1'b0 && pulse_rise >= 0.0) begin
      #0;
      if (fall_time < pulse_source)
        check(0, $sformatf("CLK pulse whole (%0.4f ns, cut within its clk_int high phase)",
                           $realtime - pulse_rise));
      else
        check(($realtime - pulse_rise) >= (fall_time - pulse_source) - WIDTH_TOLERANCE_NS &&
              ($realtime - pulse_rise) <= (fall_time - pulse_source) + WIDTH_TOLERANCE_NS,
              $sformatf("CLK pulse whole (%0.4f ns, clk_int high %0.4f ns)",
                        $realtime - pulse_rise, fall_time - pulse_source));
      pulse_rise = -1.0;
    end

  always @(ready)
    if (en === 1'bx)
      ;
    else if (ready === 1'b1)
      check(en === 1'b1 && edges == READY_EDGE,
            $sformatf("READY rises with clk_int edge %0d of the wake (edge %0d)", READY_EDGE, edges));
    else if (ready === 1'b0)
      check(en !== 1'b1, "READY falls only with EN");

  bit watch = 0;
  always @(clk or ready or dut.ring_en or dut.clk_gated or dut.clk_int)
    if (watch)
      check(known({clk, ready, dut.ring_en, dut.clk_gated, dut.clk_int}), "outputs known");

  // waits
  task automatic edge_within(input bit rising, input realtime budget, output bit seen);
    seen = 0;
    fork : wait_edge
      begin
        if (rising)
          @(posedge dut.clk_int);
        else
          @(negedge dut.clk_int);
        seen = 1;
      end
      #(budget);
    join_any
    disable wait_edge;
  endtask

  task automatic run_edges(input int count);
    bit seen;
    for (int i = 0; i < count; i++) begin
      edge_within(1, EDGE_WAIT_NS, seen);
      if (!seen) begin
        check(0, "clk_int runs");
        return;
      end
    end
  endtask

  task automatic wait_ready();
    bit seen = 1;
    for (int i = 0; i < EDGE_BUDGET && seen && ready !== 1'b1; i++) begin
      edge_within(1, EDGE_WAIT_NS, seen);
      #(STEP_NS);
    end
    check(ready === 1'b1, $sformatf("READY within %0d clk_int edges", EDGE_BUDGET));
  endtask

  task automatic wake(input string name);
    scenario = name;
    edges = 0;
    en = 1'b1;
    wait_ready();
  endtask

  // EN falls at a fraction of a clk_int high or low phase, timed from the last whole cycle
  task automatic enable_fall(input bit high, input real fraction, input string name);
    bit seen;
    scenario = name;
    edge_within(high, EDGE_WAIT_NS, seen);
    check(seen, "clk_int runs before EN falls");
    #(fraction * (high ? high_ns : period_ns - high_ns));
    check(dut.clk_int === high, "EN falls in the intended phase");
    commit = !high && dut.seq.gate_enable === 1'b1;
    fall_pulses = pulses;
    en = 1'b0;
    #(STEP_NS);
    check(ready === 1'b0 && dut.seq.gate_enable === 1'b0, "READY and the gate enable clear at once");
  endtask

  // After an EN fall ring_en drops at once if the fall came in a low phase with the gate enable
  // clear, or else with the next clk_int fall. The ring must then stay held with clk_int low.
  task automatic check_stop(input bit at_once, input realtime hold = HOLD_NS);
    bit seen;
    if (at_once) begin
      check(dut.ring_en === 1'b0, "ring_en falls at once");
    end else begin
      check(dut.ring_en === 1'b1, "ring_en holds until clk_int falls");
      edge_within(0, EDGE_WAIT_NS, seen);
      #(STEP_NS);
      check(seen && dut.ring_en === 1'b0, "ring_en falls with clk_int");
    end
    check(dut.clk_int === 1'b0, "ring stops with clk_int low");
    #(SETTLE_NS);
    fork : held
      begin
        @(dut.clk_int or dut.ring_en or clk or ready);
        check(0, "ring stays held, CLK and READY stay low");
      end
      #(hold);
    join_any
    disable held;
    check(clk === 1'b0 && ready === 1'b0 && dut.clk_int === 1'b0 && dut.ring_en === 1'b0,
          "asleep with CLK, READY, clk_int and ring_en low");
  endtask

  real vc_points[3] = '{0.2, 1.4, 0.8};
  realtime sleep_points[3] = '{0.1, 5.0, 60.0};
  real fractions[3] = '{0.1, 0.5, 0.9};
  int index;
  int begin_pulses;
  bit seen;

  initial begin
    band1 = BAND[1];
    band0 = BAND[0];

    // EN is unknown until the supply is up, then low as the datasheet requires; its fall from X
    // is the asynchronous reset that the registers see
    en = 1'bx;

    // Every latch without a reset powers up at 1, the state that runs the ring in sleep. The kit's
    // models are UDPs whose state cannot be deposited, so each latch's own data and gate pins are
    // forced for 1 ps and released, gate last, as in seq_reset.sv.
    force dut.seq.gate_hold.GATE = 1'b1;
    #(STEP_NS) force dut.seq.gate_hold.D = 1'b1;
    #(STEP_NS) release dut.seq.gate_hold.GATE;
    #(STEP_NS) release dut.seq.gate_hold.D;
    force dut.seq.clock_gate.clkn = 1'b1;
    force dut.seq.clock_gate.GATE = 1'b1;
    #(STEP_NS) release dut.seq.clock_gate.clkn;
    #(STEP_NS) release dut.seq.clock_gate.GATE;
    force dut.seq.gate_mirror.GATE = 1'b1;
    force dut.seq.gate_mirror.D = 1'b1;
    #(STEP_NS) release dut.seq.gate_mirror.GATE;
    #(STEP_NS) release dut.seq.gate_mirror.D;
    edges = 0;
    rise_time = -1.0;

    // the latch at 1 may pass one whole pulse in sleep, then clears itself
    commit = 1;
    #(STEP_NS) en = 1'b0;
    #(POWER_UP_NS);
    commit = 0;
    check(pulses <= 1, "at most one CLK pulse after power-up");
    check(known({clk, ready, dut.ring_en, dut.clk_gated, dut.clk_int}), "outputs known after power-up");
    check_stop(1);
    watch = 1;

    // wake, and EN falling in a high phase
    begin_pulses = pulses;
    wake("wake, EN falls in a high phase");
    run_edges(8);
    enable_fall(1, 0.3, "wake, EN falls in a high phase");
    check_stop(0);
    check(pulses - begin_pulses == 10, "ten CLK pulses from READY to the EN fall");

    // EN falling in a low phase lets the next high phase pass whole
    wake("wake, EN falls in the middle of a low phase");
    run_edges(5);
    enable_fall(0, 0.5, "wake, EN falls in the middle of a low phase");
    check_stop(0);
    check(pulses - fall_pulses == 1, "one last whole pulse after EN falls in a low phase");

    wake("wake, EN falls just before a rise");
    run_edges(5);
    enable_fall(0, 0.95, "wake, EN falls just before a rise");
    check_stop(0);
    check(pulses - fall_pulses == 1, "one last whole pulse after EN falls in a low phase");

    // EN rising again before the ring stops
    wake("EN rises again in the high phase of its fall");
    run_edges(3);
    enable_fall(1, 0.3, "EN rises again in the high phase of its fall");
    #(0.3 * high_ns);
    check(dut.clk_int === 1'b1 && dut.ring_en === 1'b1, "ring still running at the new EN rise");
    wake("EN rises again in the high phase of its fall");

    run_edges(3);
    enable_fall(0, 0.3, "EN rises again in the low phase of its fall");
    #(0.4 * (period_ns - high_ns));
    check(dut.clk_int === 1'b0 && dut.ring_en === 1'b1, "ring still running at the new EN rise");
    wake("EN rises again in the low phase of its fall");

    run_edges(3);
    enable_fall(0, 0.5, "EN rises again during the last pulse");
    run_edges(1);
    #(0.5 * high_ns);
    check(dut.clk_int === 1'b1 && dut.ring_en === 1'b1, "ring still running at the new EN rise");
    wake("EN rises again during the last pulse");

    run_edges(3);
    enable_fall(1, 0.5, "EN rises again just after ring_en fell");
    edge_within(0, EDGE_WAIT_NS, seen);
    #0.2;
    check(seen && dut.ring_en === 1'b0, "ring_en fell with clk_int");
    wake("EN rises again just after ring_en fell");
    run_edges(3);
    enable_fall(1, 0.5, "EN rises again just after ring_en fell");
    check_stop(0);

    // EN high for less than a wake
    scenario = "EN falls before READY";
    edges = 0;
    begin_pulses = pulses;
    en = 1'b1;
    run_edges(5);
    enable_fall(1, 0.5, "EN falls before READY");
    check_stop(0);
    check(pulses == begin_pulses, "no CLK pulse when EN falls before READY");

    // The gate enable is set with edge 18, so an EN fall in the low phase after it passes the
    // pulse of edge 19 whole, though READY never rises.
    scenario = "EN falls one edge before READY";
    edges = 0;
    begin_pulses = pulses;
    en = 1'b1;
    run_edges(READY_EDGE - 1);
    enable_fall(0, 0.5, "EN falls one edge before READY");
    check_stop(0);
    check(pulses - begin_pulses == 1, "one whole pulse when EN falls one edge before READY");

    scenario = "EN pulse shorter than the wake";
    begin_pulses = pulses;
    en = 1'b1;
    #0.2 en = 1'b0;
    #(STEP_NS);
    check_stop(1);
    check(pulses == begin_pulses, "no CLK pulse from a short EN pulse");

    // repeated wakes across VC, EN fall time and sleep time
    index = 0;
    foreach (vc_points[v])
      foreach (sleep_points[s]) begin
        vc = vc_points[v];
        wake($sformatf("repeated wake %0d at VC %0.1f V", index, vc));
        run_edges(4 + index % 3);
        enable_fall(index % 2, fractions[index % 3], $sformatf("repeated wake %0d at VC %0.1f V", index, vc));
        check_stop(0, sleep_points[s]);
        index++;
      end

    $display("CLK pulses in all: %0d", pulses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("seq_tb end");
    $finish;
  end

  initial begin
    #20000.0;
    $display("FAIL testbench did not finish within 20 us of simulated time");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
