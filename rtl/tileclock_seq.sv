module tileclock_seq (
  input  logic clk,
  input  logic en,
  output logic ring_en,
  output logic clk_gated,
  output logic ready
);

  logic       sync_first, sync_second;
  logic [3:0] count;
  logic       gate_enable;
  logic       mirror_q;

  // synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end

  // count 16 edges, then open the gate
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      count       <= 4'd0;
      gate_enable <= 1'b0;
    end else if (sync_second && !gate_enable) begin
      count <= count + 4'd1;
      if (count == 4'd15)
        gate_enable <= 1'b1;
    end

  // ready follows the gate enable by one edge, with the first gated pulse
  always_ff @(posedge clk or negedge en)
    if (!en)
      ready <= 1'b0;
    else
      ready <= gate_enable;

  // The gate enable is cleared asynchronously by EN, so it is passed on only while
  // clk is high, when the clock gate's own latch is closed. An EN fall in a low
  // phase then never moves GATE close to a rising edge.
  logic gate_high;
  sky130_fd_sc_hd__dlxtp_1 gate_hold (
    .D   (gate_enable),
    .GATE(clk),
    .Q   (gate_high)
  );

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk),
    .GATE(gate_high),
    .GCLK(clk_gated)
  );

  // copy of the clock gate's latch: ring_en stays high while the gate holds a 1,
  // so the ring never stops under a pulse that the gate has committed to
  sky130_fd_sc_hd__dlxtn_1 gate_mirror (
    .D     (gate_high),
    .GATE_N(clk),
    .Q     (mirror_q)
  );

  assign ring_en = en | clk | mirror_q;

endmodule
