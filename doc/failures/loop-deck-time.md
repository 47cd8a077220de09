# loop and compare decks: a run at one corner cost 19 CPU-minutes, and CI over 90 minutes

## What failed

The CI run of release 0.2 took 92 to 103 minutes of wall time on 8 cores, over the 90 the project
allows, and the loop and compare benches set it: the loop run at tt alone took 18.7 CPU-minutes on an
idle machine (`signoff sim signoff/hubphase.toml loop --corner tt`, schematic). Their decks carried
`.options trtol=1`, put there because with the default the band search decks at ss_hot stopped on their
very last time point with "timestep too small". The tighter truncation tolerance took about twice the
time steps everywhere to mend a fault at one point.

## Cause

The fault was not the tolerance. The deck's stop time was a whole number of 40 ps maximum steps
(56 ns), and the time step that closes the run shrank to 5e-23 s at exactly the stop time ("trouble
with node vrefsrc#branch"). Moving the reference source's last breakpoint a cycle past the stop did not
change it; ending the run half a step past the stop did.

## Fix

The loop bench's decks (which the compare bench uses too) run with `.options klu` and the default
truncation tolerance, and end half a maximum step past the stop. On a 200 ns piece of the band search
deck at tt, KLU alone took 71 s against 92 s, and KLU with the default tolerance 48 s. The loop run at
ss_hot then took 7.4 CPU-minutes and gave the same rows as before within the spread of the corners
(start 2.85 ns, hold 13.3 ps, 48 ppm, spur -62.8 dBc, 8.89 mW; CI run of release 0.2: hold 3.4 to
15.3 ps, spur -61 to -64 dBc). KLU on the detector's deck saved 4 % (79 s against 82 s) and was not
taken there.

## Run

`signoff sim signoff/hubphase.toml loop --corner ss_hot` (schematic), before and after; the 200 ns deck
timed alone with `ngspice -b`.
