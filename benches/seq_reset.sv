`timescale 1ns/1ps

module seq_reset;
  parameter string TABLE = "tileclock.tbl";
  parameter int BAND = 0;
  // every output must be known this long after EN falls
  parameter real KNOWN_NS = 40.0;

  // the eight power-up states of the three latches, and a ninth with them left unknown
  localparam int CASES = 9;
  localparam int READY_EDGE = 19;
  localparam int EDGE_BUDGET = 40;
  localparam realtime EDGE_WAIT_NS = 30.0;
  localparam realtime STEP_NS = 0.001;
  localparam realtime ENABLE_LOW_NS = 0.01;
  localparam realtime SLEEP_NS = 20.0;

  real vdd = 1.8;
  real vc = 0.8;
  logic band1 = BAND[1];
  logic band0 = BAND[0];

  function automatic bit known(input logic [4:0] levels);
    return (^levels) !== 1'bx;
  endfunction

  function automatic int unknown_bits(input logic [4:0] levels);
    int count = 0;
    for (int i = 0; i < 5; i++)
      if (levels[i] !== 1'b0 && levels[i] !== 1'b1)
        count++;
    return count;
  endfunction

  realtime judge_from = ENABLE_LOW_NS + KNOWN_NS;
  bit judging = 0;
  int finished = 0;
  int unknown_outputs = 0;
  int wake_failures = 0;
  int sleep_pulses = 0;
  int case_pulses[CASES];
  realtime latest = 0.0;

  for (genvar state = 0; state < CASES; state++) begin : cases
    localparam bit HOLD = (state >> 2) & 1;
    localparam bit MIRROR = (state >> 1) & 1;
    localparam bit GATE = state & 1;

    logic en;
    wire clk, ready;

    tileclock_model #(.TABLE(TABLE)) dut (
      .vdd(vdd), .vc(vc), .band1(band1), .band0(band0), .en(en), .clk(clk), .ready(ready)
    );

    wire [4:0] outputs = {clk, ready, dut.ring_en, dut.clk_gated, dut.seq.ready};

    bit unknown = 1;

    // the last time that an output of any case turned known
    always @(outputs) begin
      if (!known(outputs))
        unknown = 1;
      else if (unknown) begin
        unknown = 0;
        if ($realtime > latest)
          latest = $realtime;
      end
      if (judging && !known(outputs)) begin
        unknown_outputs += unknown_bits(outputs);
        $display("FAIL case %0d: outputs %b (CLK READY ring_en clk_gated ready) at %0.3f ns",
                 state, outputs, $realtime);
      end
    end

    always @(posedge clk)
      if (clk === 1'b1 && en === 1'b0) begin
        sleep_pulses++;
        case_pulses[state]++;
      end

    initial begin
      int edges;
      bit seen;

      // EN is unknown until the supply is up, then low as the datasheet requires; its fall from X
      // is the asynchronous reset that the registers see
      en = 1'bx;

      // The kit's latch models are UDPs whose state cannot be deposited, so each latch's own data
      // and gate pins are forced for 1 ps and released, gate last, and the UDP keeps the state.
      // Icarus merges gate_hold's GATE port with clk_int, so the registers see a clock edge here.
      // The gate is forced before the data to keep their data unknown at that edge; only
      // sync_first, whose data is a constant 1, can take a value from it.
      if (state < 8) begin
        force dut.seq.gate_hold.GATE = 1'b1;
        #(STEP_NS) force dut.seq.gate_hold.D = HOLD;
        #(STEP_NS) release dut.seq.gate_hold.GATE;
        #(STEP_NS) release dut.seq.gate_hold.D;
        force dut.seq.clock_gate.clkn = 1'b1;
        force dut.seq.clock_gate.GATE = GATE;
        #(STEP_NS) release dut.seq.clock_gate.clkn;
        #(STEP_NS) release dut.seq.clock_gate.GATE;
        force dut.seq.gate_mirror.GATE = 1'b1;
        force dut.seq.gate_mirror.D = MIRROR;
        #(STEP_NS) release dut.seq.gate_mirror.GATE;
        #(STEP_NS) release dut.seq.gate_mirror.D;
      end

      #(ENABLE_LOW_NS - $realtime) en = 1'b0;
      #(KNOWN_NS);
      unknown_outputs += unknown_bits(outputs);
      if (!known(outputs))
        $display("FAIL case %0d: outputs %b (CLK READY ring_en clk_gated ready) %0.1f ns after EN fell",
                 state, outputs, KNOWN_NS);
      if (!(outputs === 5'b00000))
        $display("case %0d: outputs %b after %0.1f ns of EN low", state, outputs, KNOWN_NS);

      // a wake must still count its 19 edges
      #(SLEEP_NS);
      en = 1'b1;
      edges = 0;
      seen = 1;
      while (ready !== 1'b1 && seen && edges < EDGE_BUDGET) begin
        fork : wait_edge
          begin
            @(posedge dut.clk_int);
            edges++;
          end
          #(EDGE_WAIT_NS) seen = 0;
        join_any
        disable wait_edge;
        #(STEP_NS);
      end
      if (ready !== 1'b1 || edges != READY_EDGE) begin
        wake_failures++;
        $display("FAIL case %0d: READY after %0d clk_int edges of a wake, not %0d", state, edges, READY_EDGE);
      end
      repeat (3) @(posedge dut.clk_int);
      #(STEP_NS) en = 1'b0;
      finished++;
    end
  end

  initial begin
    int most;

    #(judge_from);
    judging = 1;
    fork : finish
      wait (finished == CASES);
      #(SLEEP_NS + EDGE_BUDGET * EDGE_WAIT_NS);
    join_any
    disable finish;
    judging = 0;
    if (finished != CASES) begin
      $display("FAIL %0d of %0d cases did not finish their wake", CASES - finished, CASES);
      $finish;
    end

    $display("known_after_ns = %0.4f", latest > ENABLE_LOW_NS ? latest - ENABLE_LOW_NS : 0.0);
    $display("sleep_pulses = %0d", sleep_pulses);
    most = 0;
    foreach (case_pulses[i])
      if (case_pulses[i] > most)
        most = case_pulses[i];
    $display("sleep_pulses_max = %0d", most);
    $display("wake_failures = %0d", wake_failures);
    $display("reset_cases = %0d", CASES);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("seq_reset end");
    $finish;
  end
endmodule
