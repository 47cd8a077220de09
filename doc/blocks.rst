Blocks and ports
================

Every leaf cell is an xschem schematic in ``cells/``. The level above, ``spice/hubphase_analog.spice``,
connects them. Buses are written as single pins with the bit in brackets, most significant bit first
(``band[2] band[1] band[0]``), because xschem writes a bus pin as one comma-joined word that ngspice
cannot read.

Levels
------

=============  ===========================================================================
net            level
=============  ===========================================================================
vdd            the corner's supply, 1.71 to 1.89 V
vreg, vbuf     about 0.9 V, each from its own hp_reg
vref_reg       about 1.4 V, at least 150 mV below vdd at 1.71 V
vmid           about 0.83 V at tt (0.84 at ss_hot), the hold level of vctrl and the polyphase load common mode
vctrl          0.4 to 1.3 V window, every lock point between 0.5 and 1.1 V
ib_cp, ib_buf,  10 uA each, sunk by hp_bias from a diode-connected PMOS to vdd in the consumer
ib_det
o1p .. o3n     ring outputs, 0 to vreg
ckp, ckn       ring buffer outputs into the polyphase, 0 to vbuf
ckdiv          divider clock, 0 to vdd
ip, in, qp, qn polyphase outputs, a few hundred mV about vmid
I+, Q+, I-, Q- output buffer outputs, 0 to vdd CMOS, 50 fF each
logic          ref, fb, up, dn, wide, codes and controls, 0 to vdd CMOS
=============  ===========================================================================

Ports
-----

============  ==================================================================  =======================
cell          ports, in netlist order                                              instances
============  ==================================================================  =======================
hp_bias       vdd vss pd ib_cp ib_buf ib_det vref_reg vmid                         1
hp_reg        vdd vss pd vref_reg vout vout_ok                                     2 (vreg, vbuf)
hp_ring       vreg vss pd vctrl band[2] band[1] band[0] o1p o1n o2p o2n o3p o3n    1
hp_ringbuf    vdd vbuf vss bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv      1
hp_div        vdd vss rst_n ck n[2] n[1] n[0] fb                                   1
hp_pfd        vdd vss en ref fb up dn wide                                         1
hp_cp         vdd vss pd ib_cp up dn hold vmid vctrl                               1
hp_lf         vctrl vss                                                            1
hp_poly       vss inp inn vcm trim_i[4..0] trim_q[4..0] ip in qp qn                1
hp_obuf       vdd vss pd ib_buf inp inn outp outn                                  2 (I, Q)
hp_qdet       vdd vss pd ib_det ip in qp qn swap strobe dec                        1
============  ==================================================================  =======================

``trim_i[4..0]`` stands for the five pins ``trim_i[4] trim_i[3] trim_i[2] trim_i[1] trim_i[0]``.

Changes from the plan
---------------------

hp_ringbuf takes all six ring phases, where the plan gave it o3p and o3n alone. It drives each polyphase
input with the average of two phases 60 degrees apart (o3p with o1n, o3n with o1p), which has no third
harmonic, and o2p and o2n are dummy loads that keep the ring symmetric. With a plain square wave the
polyphase passed the third harmonic with the fundamental's rotation, and the I/Q error at trim code 0
swung from +21 to -9 degrees over 0.2 to 0.3 GHz (``polyphase`` bench, tt, schematic; the failure
note on the polyphase harmonics has the runs).

Two RC low-pass sections follow the sum: 0.7 pF across the summing node, and then about 240 ohm in
series with 0.7 pF across ckp and ckn. The summing resistors are about 290 ohm. These sections pass
the fifth and seventh harmonics that the limiting output buffer sees at its crossings, so they set the
untrimmed error, and they trade it against the swing at hp_obuf's inputs (DR26). With hp_poly's R_L
at 5 kohm and Cs at 0.47 pF the chain gives 125 to 92 mV of differential amplitude over 0.2 to
0.3 GHz at ss_hot and 148 mV at tt, 0.2 GHz, against 38 to 28 mV and 43 mV before (``polyphase`` bench,
schematic, ss_hot at commit 87ef4f5 and tt at f885e41, smallest over both pairs and every code; the
earlier figures are a scratch cut at code 0). The failure notes on the lighter filters, the bank
settling and the trim reach give the runs and the rows that still miss.

hp_obuf limits before it decides. Three NMOS pairs (an lvt input pair at vmid, a second input stage and
a gain stage, all with res_high_po loads to vdd) bring the input to full swing on a2 and b2. The PMOS
gate drive (ha, hb) is one more pair referred to vdd, and the NMOS gate drive (la, lb) is a PMOS pair
on a fixed 300 uA tail into resistors to vss, so both switch at a crossing and their levels are set
by currents, not by vdd.
The plan's single CMOS inverter on one node is replaced by these two drives of the output devices,
because an inverter on a slow node turned vdd ripple into 0.7 ps/mV (the failure note on the buffer's
supply).

With two drives, each output rises on its PMOS path and falls on its NMOS path, and both paths are RC
edges whose delay depends on a tail current times a resistor. A buffer whose tails run a few percent
low therefore has a different mean duty cycle, which no phase trim can remove. We make the two outputs
cross together with a small cross-coupled inverter pair across outp and outn (MP_CCP, MN_CCP, MP_CCN,
MN_CCN). At every transition one output moves on its PMOS path and the other on its NMOS path, so the
latch takes both edges to a point between the two delays, and the mean duty cycle stays near 50 %.
MP_CCEN cuts the latch's PMOS in power-down, so MN_PDP and MN_PDN still park both outputs low. The tail
units (MN_REF, MN_T1, MN_T1B, MN_T2, MN_T3 and MN_TL) are 16/1 and the level-shift mirror (MP_DL,
MP_TL) is regular Vt, which takes the remaining tail mismatch down by about half. The failure note on the duty difference
under mismatch has the cause and the attempts.

=======================================  ==============  ==============  ==============
obuf bench, schematic                    tt              ss_hot          ff_cold
=======================================  ==============  ==============  ==============
duty step, 0.2 to 0.3 GHz (%)            0.025 to 0.033  0.057 to 0.062  0.003 to 0.014
edge step, 0.2 to 0.3 GHz (deg)          -0.66 to -0.68  -0.69 to -0.82  -0.53 to -0.60
duty difference, mismatch, 0.2 GHz (%)   -0.07 to +0.06  -0.77 to +0.18  -0.12 to +0.17
=======================================  ==============  ==============  ==============

The duty and edge steps are the bench's rows (Q input 10 % larger). The last line is the least and
greatest I/Q duty difference of six mismatch samples with equal inputs.
In the quad bench at tt, 0.2 GHz the I/Q duty difference at the kept code lies between -0.14 and
+0.10 % over six mismatch samples (schematic). The spread at ss_hot is not yet inside the budget.

The ss_hot samples carry the bench's start-up offset (-0.25 % without mismatch), because the tail bias
filters are still settling in the cycles that the bench keeps. At tt the ripple bench reads 1.61 ps for
the chain and 2.94 mW per buffer (schematic). The other corners were not run again.

The ``ib_buf`` output of hp_bias feeds both hp_obuf instances.
