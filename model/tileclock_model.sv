`timescale 1ns / 1fs

module tileclock_model #(
  parameter TABLE = "tileclock.tbl"
) (
  input  real  vdd,
  input  real  vc,
  input  logic band1,
  input  logic band0,
  input  logic en,
  output logic clk,
  output logic ready
);

  localparam int POINTS = 16;

  // table
  string corner;
  real   vdd_table;
  real   wake_ns;
  real   settle_ns;
  real   first_error_pct;
  real   second_error_pct;
  real   settle_tau_ns;
  real   grid_vc [0:3][0:POINTS-1];
  real   grid_mhz[0:3][0:POINTS-1];
  int    count   [0:3];
  real   slope   [0:3];
  bit    has_slope[0:3];
  bit    loaded;

  task automatic table_error(input int number, input string text);
    $fatal(1, "tileclock_model: %s line %0d: %s", TABLE, number, text);
  endtask

  initial begin : read_table
    int    file, number, fields, band, reference;
    bit    has_vdd, has_wake, has_settle, has_first, has_second, has_tau;
    string line, key, rest;
    real   level, mhz, per_volt;

    file = $fopen(TABLE, "r");
    if (file == 0)
      $fatal(1, "tileclock_model: cannot open table %s", TABLE);
    count = '{0, 0, 0, 0};
    has_slope = '{0, 0, 0, 0};

    while ($fgets(line, file)) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      if ($sscanf(line, "%s", key) < 1)
        continue;

      if (key == "corner")
        fields = $sscanf(line, "%s %s %s", key, corner, rest) + 1;
      else if (key == "vdd") begin
        fields = $sscanf(line, "%s %f %s", key, vdd_table, rest) + 1;
        has_vdd = 1;
      end else if (key == "wake_ns") begin
        fields = $sscanf(line, "%s %f %s", key, wake_ns, rest) + 1;
        has_wake = 1;
      end else if (key == "settle_ns") begin
        fields = $sscanf(line, "%s %f %s", key, settle_ns, rest) + 1;
        has_settle = 1;
      end else if (key == "first_error_pct") begin
        fields = $sscanf(line, "%s %f %s", key, first_error_pct, rest) + 1;
        has_first = 1;
      end else if (key == "second_error_pct") begin
        fields = $sscanf(line, "%s %f %s", key, second_error_pct, rest) + 1;
        has_second = 1;
      end else if (key == "settle_tau_ns") begin
        fields = $sscanf(line, "%s %f %s", key, settle_tau_ns, rest) + 1;
        has_tau = 1;
      end else if (key == "f") begin
        fields = $sscanf(line, "%s %d %f %f %s", key, band, level, mhz, rest);
        if (fields != 4 || band < 0 || band > 3)
          table_error(number, "expected f BAND VC MHZ");
        if (count[band] == POINTS)
          table_error(number, $sformatf("more than %0d points in band %0d", POINTS, band));
        if (count[band] > 0 && level <= grid_vc[band][count[band] - 1])
          table_error(number, $sformatf("VC of band %0d is not increasing", band));
        if (mhz <= 0.0)
          table_error(number, "frequency must be positive");
        grid_vc[band][count[band]] = level;
        grid_mhz[band][count[band]] = mhz;
        count[band]++;
        fields = 3;
      end else if (key == "slope") begin
        fields = $sscanf(line, "%s %d %f %s", key, band, per_volt, rest);
        if (fields != 3 || band < 0 || band > 3)
          table_error(number, "expected slope BAND PER_VOLT");
        slope[band] = per_volt;
        has_slope[band] = 1;
      end else
        table_error(number, $sformatf("unknown key \"%s\"", key));
      if (fields != 3)
        table_error(number, $sformatf("cannot parse \"%s\"", line));
    end
    $fclose(file);

    // required keys
    if (!(has_vdd && has_wake && has_settle && has_first && has_second && has_tau))
      $fatal(1, "tileclock_model: %s lacks one of vdd, wake_ns, settle_ns, first_error_pct, %s", TABLE,
             "second_error_pct, settle_tau_ns");
    if (settle_tau_ns <= 0.0 || first_error_pct <= -100.0 || second_error_pct <= -100.0)
      $fatal(1, "tileclock_model: %s: settle_tau_ns must be positive and no error -100%% or less", TABLE);

    // every band given must have the same VC grid and a slope
    reference = -1;
    for (int b = 0; b < 4; b++) begin
      if (count[b] == 0 && !has_slope[b])
        continue;
      if (count[b] < 2 || !has_slope[b])
        $fatal(1, "tileclock_model: %s: band %0d has %0d points and %0s slope", TABLE, b, count[b],
               has_slope[b] ? "a" : "no");
      if (reference < 0)
        reference = b;
      if (count[b] != count[reference])
        $fatal(1, "tileclock_model: %s: band %0d has %0d points, band %0d has %0d", TABLE, b, count[b],
               reference, count[reference]);
      for (int i = 0; i < count[b]; i++)
        if (grid_vc[b][i] != grid_vc[reference][i])
          $fatal(1, "tileclock_model: %s: band %0d and band %0d have different VC grids", TABLE, b,
                 reference);
    end
    if (reference < 0)
      $fatal(1, "tileclock_model: %s has no frequency points", TABLE);
    loaded = 1;
  end

  // Interpolate linearly in the period, not in the frequency. Over the five corners of bench
  // model the worst error at the check points was 0.93% this way and 1.05% in frequency.
  function automatic real table_mhz(input int band, input real control);
    int  last;
    real ratio;
    last = count[band] - 1;
    control = control < grid_vc[band][0] ? grid_vc[band][0] : control;
    control = control > grid_vc[band][last] ? grid_vc[band][last] : control;
    for (int i = 0; i < last; i++)
      if (control <= grid_vc[band][i + 1] || i == last - 1) begin
        ratio = (control - grid_vc[band][i]) / (grid_vc[band][i + 1] - grid_vc[band][i]);
        return 1.0 / ((1.0 - ratio) / grid_mhz[band][i] + ratio / grid_mhz[band][i + 1]);
      end
  endfunction

  function automatic real frequency_mhz();
    int band;
    real result;
    // $isunknown of a concatenation returns 1 in Icarus 13, so the reduction XOR looks for X
    if ((^{band1, band0}) === 1'bx)
      $fatal(1, "tileclock_model: band pins unknown while the ring runs");
    band = {band1, band0};
    if (count[band] == 0)
      $fatal(1, "tileclock_model: %s has no points for band %0d", TABLE, band);
    result = table_mhz(band, vc) * (1.0 + slope[band] * (vdd - vdd_table));
    if (result <= 0.0)
      $fatal(1, "tileclock_model: no oscillation at VDD %.3f V", vdd);
    return result;
  endfunction

  // The first period after a wake has first_error_pct. From the second edge on, the error is
  // second_error_pct * exp(-t / settle_tau_ns), t from that edge, and crosses 2% at settle_ns
  // after the ring_en rise.
  // The error is taken at the middle of each period, which comes close to the period's mean.
  function automatic real period_ns(input bit first, input real since_ns);
    real nominal, error;
    nominal = 1e3 / frequency_mhz();
    if (first)
      error = first_error_pct / 100.0;
    else
      error = second_error_pct / 100.0 * $exp(-(since_ns + nominal / 2.0) / settle_tau_ns);
    return nominal * (1.0 + error);
  endfunction

  // ring
  logic clk_int = 1'b0;
  logic ring_en;
  logic clk_gated;

  tileclock_seq seq (
    .clk      (clk_int),
    .en       (en),
    .ring_en  (ring_en),
    .clk_gated(clk_gated),
    .ready    (ready)
  );

  // An unknown ring_en runs the ring, as a latch powered up at 1 does in the macro. The first
  // clk_int pulse then clears the latches, and CLK is unknown for that one pulse. A ring_en fall
  // in a low phase stops the ring there, and the next start takes a whole wake.
  always begin : ring
    realtime second;
    real     half;
    bit      first;
    bit      running;

    clk_int = 1'b0;
    wait (loaded && ring_en !== 1'b0);

    running = 1'b0;
    fork : wake
      begin
        #(wake_ns);
        running = 1'b1;
      end
      wait (ring_en === 1'b0);
    join_any
    disable wake;

    first = 1'b1;
    while (running) begin
      half = period_ns(first, $realtime - second) / 2.0;
      clk_int = 1'b1;
      #(half);
      clk_int = 1'b0;
      fork : low
        #(half);
        begin
          wait (ring_en === 1'b0);
          running = 1'b0;
        end
      join_any
      disable low;
      if (first)
        second = $realtime;
      first = 1'b0;
    end
  end

  assign clk = clk_gated;

endmodule
