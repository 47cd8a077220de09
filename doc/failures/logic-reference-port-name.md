# logic: the reference pin cannot be called ref

## What failed

The first compile of rtl/ in Icarus stopped with syntax errors at every port and instance that used
the analog top's name `ref` for the reference.

## Cause

`ref` is a SystemVerilog keyword (a pass-by-reference argument), so neither Icarus nor slang accepts it
as a plain identifier.

## Fix

The reference pin of hp_logic, hp_fb_count and hp_watchdog is `ref_clk`, as in the model's
hp_analog_model. A netlist or cosimulation that connects hp_logic to the analog top maps `ref_clk` to
the net `ref`.

## Run

`iverilog -g2012` on rtl/, and `logic` and `reset` benches afterwards.
