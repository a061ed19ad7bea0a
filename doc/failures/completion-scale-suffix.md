# The completion stops on a value that Magic writes with a scale suffix

## Failure

With the well drive drawn, `make pex` stopped in scripts/ring_pex.tcl with

    completion: unread parameter 'ps=1.29482k' in 'X122 vnw vnw vnw vnw sky130_fd_pr__pfet_01v8 ad=0.1653 pd=1.72 as=176.5636 ps=1.29482k w=0.57 l=0.15'

## Cause

Magic writes a parameter of 1000 or more with a scale suffix. The n-well's diffusion that Magic lumps onto one load dummy now holds the drains of the 120 clamp fingers, 176.6 um2 with 1294.82 um of perimeter, and scripts/completion.tcl read only plain numbers.

## Fix

completion::read_device reads a value with a SPICE scale suffix (meg, k, m, u, n, p, f and the others) and still fails on anything else. tests/cases/completion.test has the case (read-scaled).

## Runs

`make pex` before and after the change, and `tclsh tests/all.tcl`.
