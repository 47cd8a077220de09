# hp_poly layout: resistors read back as res_generic_po

## What failed

The first GDS of hp_poly failed LVS: its 16 res_high_po came back as res_generic_po, two-terminal, with
the right w and l (`signoff extract signoff/hp_poly.toml`, first cut of the layout script, not committed).

## Cause

The script ran Magic's full DRC before it wrote the GDS. Loading the DRC style also loads that style's CIF
output style, which has no RPM layer (86/20), so the GDS had poly, poly.res, NPC and PSDM over each
resistor but no RPM. Reading the GDS back, Magic makes xhrpoly only where RPM is present, and the rest is
a generic poly resistor.

## Fix

The script writes the GDS first and runs the full DRC afterwards, with a comment at that step. LVS then
matched at once.
