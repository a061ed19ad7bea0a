set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts trim.tcl]
source [file join $root scripts model.tcl]

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::vdd]
set checks {0.3 0.5 0.7 0.9 1.3}

# table at the corner
set table [file join $dir tileclock_$env(SIGNOFF_CORNER).tbl]
set built [model::build_table $table]
set band [dict get $built choice]
spice::note "table $table, chosen band $band"

# Model bench: EN rises at 10 ns, and the frequency is taken over 32 CLK periods after READY,
# with the first two left out. A count of clk_int edges bounds the run.
set bench {`timescale 1ns / 1fs

module model_bench #(
  parameter TABLE = "tileclock.tbl"
);
  real  vdd, vc;
  int   band;
  logic band1, band0, en;
  logic clk, ready;
  real  ready_ns, start_ns;

  tileclock_model #(.TABLE(TABLE)) dut (.*);

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vc=%f", vc) || !$value$plusargs("band=%d", band))
      $fatal(1, "model_bench: +vdd, +vc and +band are needed");
    {band1, band0} = band;
    en = 1'bx;
    #1 en = 1'b0;
    #9 en = 1'b1;

    @(posedge ready);
    ready_ns = $realtime - 10.0;

    repeat (2) @(posedge clk);
    start_ns = $realtime;
    repeat (32) @(posedge clk);
    $display("ready_ns %.6f", ready_ns);
    $display("f_mhz %.6f", 32e3 / ($realtime - start_ns));
    $finish;
  end

  initial begin
    repeat (400) @(posedge dut.clk_int);
    $fatal(1, "model_bench: no result within 400 clk_int periods");
  end
endmodule
}
set bench_file [file join $dir model_bench.sv]
set chan [open $bench_file w]
puts -nonewline $chan $bench
close $chan

set compiled [file join $dir model_bench.vvp]
file delete $compiled
exec iverilog {*}[model::iverilog_flags] -Pmodel_bench.TABLE="$table" -o $compiled $bench_file {*}[model::sources] 2>@ stderr

# model at the check points
set model_mhz {}
set ready_ns {}
foreach vc $checks {
    set output [exec vvp -n $compiled +vdd=$vdd +vc=$vc +band=$band 2>@ stderr]
    if {![regexp -line {^f_mhz (\S+)$} $output -> f] || ![regexp -line {^ready_ns (\S+)$} $output -> ready]} {
        error "model: no frequency from Icarus at VC $vc:\n$output"
    }
    if {![measure::is_number $f] || ![measure::is_number $ready]} {
        error "model: Icarus printed \"$f\" and \"$ready\" at VC $vc"
    }
    lappend model_mhz $f
    lappend ready_ns $ready
}

# transistors at the same points
set points [lmap vc $checks {list $band $vc}]
set transistor_mhz [trim::frequencies [trim::sweep model_check $points]]

# model against transistors
set errors {}
foreach vc $checks f_model $model_mhz f_spice $transistor_mhz ready $ready_ns {
    set error [expr {100.0 * abs($f_model - $f_spice) / $f_spice}]
    lappend errors $error
    spice::note [format "band %d, VC %.2f V: model %.3f MHz (READY at %.2f ns), transistors %.3f MHz, error %.3f%%" \
        $band $vc $f_model $ready $f_spice $error]
}

# figures
spice::figure error_pct [measure::worst max $errors]
spice::figure chosen_band $band
spice::figure model_ready_ns [measure::worst max $ready_ns]
spice::figure wake_ns [dict get $built wake_ns]
spice::figure settle_ns [dict get $built settle_ns]
spice::note [format "bench CPU: %.1f s" [spice::child_cpu]]
