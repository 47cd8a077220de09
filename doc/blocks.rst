Blocks and ports
================

Every leaf cell is an xschem schematic in ``cells/``. The level above, ``spice/hubphase_analog.spice``,
connects them. Buses are written as single pins with the bit in brackets, most significant bit first
(``band[2] band[1] band[0]``), because xschem writes a bus pin as one comma-joined word that ngspice
cannot read.

Levels
------

================  ===========================================================================
net               level
================  ===========================================================================
vdd               the corner's supply, 1.71 to 1.89 V
vreg, vbuf        about 0.9 V, each from its own hp_reg
vref_reg          about 1.4 V, at least 150 mV below vdd at 1.71 V
vmid              about 0.83 V at tt (0.84 at ss_hot), the hold level of vctrl and the polyphase load common mode
vctrl             0.4 to 1.3 V window, every lock point between 0.5 and 1.1 V
ib_cp/buf/det     10 uA each (ib_cp, ib_buf, ib_det), sunk by hp_bias from a diode-connected PMOS to vdd in the consumer
o1p .. o3n        ring outputs, 0 to vreg
ckp, ckn          ring buffer outputs into the polyphase, 0 to vbuf
ckdiv             divider clock, 0 to vdd
ip, in, qp, qn    polyphase outputs, a few hundred mV about vmid
I+, Q+, I-, Q-    output buffer outputs, 0 to vdd CMOS, 50 fF each
logic             ref, fb, up, dn, wide, codes and controls, 0 to vdd CMOS
================  ===========================================================================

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
hp_poly       vss inp inn vcm trim_i[5..0] trim_q[5..0] ip in qp qn                1
hp_obuf       vdd vss pd ib_buf vref_reg inp inn dtrim7..0 outp outn nbf ncasf     2 (I, Q)
hp_qdet       vdd vss pd ib_det ip in qp qn swap strobe mode1 mode0 dec            1
============  ==================================================================  =======================

``trim_i[5..0]`` stands for the six pins ``trim_i[5] trim_i[4] trim_i[3] trim_i[2] trim_i[1] trim_i[0]``.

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
settling and the trim reach give the runs and the rows that still miss. hp_poly is drawn, and every
bench simulates its extraction (``doc/layout.rst``); the schematic no longer carries estimated wire
loads on its nodes.

hp_obuf limits before it decides. Three NMOS pairs (an lvt input pair at vmid, a second input stage and
a gain stage, all with res_high_po loads to vdd) bring the input to full swing on a2 and b2. The PMOS
gate drive (ha, hb) is one more pair referred to vdd, and the NMOS gate drive (la, lb) is a PMOS pair
on a fixed 250 uA tail into resistors to vss, so both switch at a crossing and their levels are set
by currents, not by vdd.
The plan's single CMOS inverter on one node is replaced by these two drives of the output devices,
because an inverter on a slow node turned vdd ripple into 0.7 ps/mV (the failure note on the buffer's
supply).

Every stage current is a copy of the current through R_REF (95 kohm of res_high_po, as wide as the
loads). A small amplifier holds the top of R_REF at vref_reg, filtered by R_VF and C_VF, through MP_R,
and MP_REF and MP_CAS copy it from the same gate. Each level is then vref_reg times a ratio of two
res_high_po resistors, and vref_reg moves by under 2 % over the corners, so the levels hold where they
used to follow the bias cell (DR27). ib_buf only biases the amplifier's tail. MP_REN cuts R_REF in
power-down.

The filtered tail bias nbf and the cascode bias ncasf are ports, joined between the I and Q instances,
so the tails of both buffers mirror the mean of the two references. With a reference each, a sample
whose I buffer drew about 3 % less current (its ha, la and a2 levels read 20 to 35 mV off) put its
outputs 4 deg later than the Q buffer's, and the pair means 6.7 deg apart, beyond the banks' reach;
with the two joined, the same sample's pair means read -1.0 deg (the failure note on the I/Q skew has
the runs).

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

The half-period trim is a signed current DAC on the first stage's loads. Seven binary sources on nbf
(unit 0.5/4, about 0.3 uA) sum through their bit switches into dn, and MN_SA or MN_SB takes that current
from a1 or from b1:

=========  ===========================================================
pin        function
=========  ===========================================================
dtrim7     sign: 0 pulls from a1, so a positive code keeps outp high longer
dtrim6..0  magnitude, binary, dtrim0 the smallest step
=========  ===========================================================

The two sign switches are the same size, so a1 and b1 carry equal loads at every code.

=======================================  =================  =================  =================
obuf bench, schematic, CI run 9f6b2f5      tt                 ss_hot             ff_cold
=======================================  =================  =================  =================
duty difference, 0.2 to 0.3 GHz (%)      0.000              0.000              0.000
duty step, 0.2 to 0.3 GHz (%)            -0.011 to -0.016   -0.020 to -0.024   -0.007 to -0.008
edge step, 0.2 to 0.3 GHz (deg)          -0.07 to -0.11     -0.22 to -0.24     -0.04 to +0.04
half-period step, 0.3 GHz (deg)          0.223              0.223              0.187
half-period reach, 0.3 GHz (deg)         24.4               28.0               21.6
=======================================  =================  =================  =================

The bench drives 137 mV of differential amplitude, and its figures hold for that drive. The chain gives
less: at 0.3 GHz the polyphase bench's slope row reads 0.142 V/ns at ss_hot, 0.149 at tt and 0.180 at
ff_cold (CI run of 3802e36, hp_poly extracted), about 75, 79 and 95 mV. The step grows as the drive
falls. On this bench's stimulus at ss_hot, 0.3 GHz with 75 mV of drive the step is 0.445 deg a code and
the reach 52.5 deg (``signoff sim`` of the obuf bench on a copy of the deck with the amplitude at 75 mV,
commit c4467f8, schematic), so on the chain at ss_hot the step is larger than the row above and misses
the project's 0.3 deg; the step on the chain itself was not run here. The duty and edge steps are the
change when the Q input grows 10 %, and the reach is the smaller of the two signs. At ss, 1.71 V, -40 C
the outputs switch, with a step of 0.162 deg and a reach of 18.4 deg at 0.3 GHz (row obuf_duty_cold).
With the tail bias shared, the two buffers on the bench's equal inputs have the same duty cycle to
within 0.0001 % at every corner, so the duty difference row now shows only that the outputs switch; with
a bias each it read +0.008 to +0.096 % (commit afea530). The spread under mismatch is the quad bench's
(``quad_duty``, -0.121 to +0.146 % over 54 samples).

The ``ib_buf`` output of hp_bias feeds both hp_obuf instances.

Quadrature detector modes
-------------------------

hp_qdet has two identical XORs, gate A and gate B, each averaged by a two-section RC into a clocked
comparator, and ``dec`` = 1 when gate A averages higher. ``mode1`` and ``mode0`` choose what the
gates see, and ``swap`` exchanges it between them, so that the logic's second search with ``dec``
inverted cancels the offset of the comparator and of the gates.

=============  ==========================  ==========================  ===============================
mode1, mode0   reading                     gate A, swap = 0 / 1        gate B, swap = 0 / 1
=============  ==========================  ==========================  ===============================
00, 11         I/Q                         (I+, Q+) / (Q-, I+)         (Q+, I-) / (I-, Q-)
01             I pair                      I+ / I-                     I- / I+
10             Q pair                      Q+ / Q-                     Q- / Q+
=============  ==========================  ==========================  ===============================

In a pair mode each gate takes one phase on pin A while pin B is held low, so the gate passes it and
its filter averages that phase's duty cycle. With ``swap`` = 0, ``dec`` = 1 when the + output is high
longer. The same gate and pin carry + in one read and - in the other, which is what makes the gates'
own rise and fall arcs cancel in the mean of the two reads.

Every selection is a transmission gate straight onto an XOR pin (xa1, xa2, xb1, xb2), so the modes
add no switching node. Each pin A has six slots: its two I/Q slots and one for each phase of the
pair modes. The I/Q slots are enabled by e0 and e1 (swap = 0 and 1 in the I/Q modes), the pair slots
by i0, i1 (I pair) and q0, q1 (Q pair), and exactly one of these six enables is high in every mode
and swap state. Four small NMOS devices hold pin B of every gate low in a pair mode (enable dm).

The dummy XORs mirror the real ones in every state. In the I/Q modes they run the exchange in the
opposite swap state, as before, so every phase drives one pin A and one pin B. In a pair mode the
other pair drives the dummies' pin A with their pin B held, so every phase drives exactly one pin A
of an XOR whose pin B is low. The dummy nodes carry the same slots as the real ones, so the four
phases see equal loads in every mode and swap state.

The filters' nodes keep their names, and a bench can preset or probe them inside the instance:
averages ``fa``, ``va`` (gate A) and ``fb``, ``vb`` (gate B), gate outputs ``ga`` and ``gb``, and the
preamplifier outputs ``pa`` and ``pb`` (for example ``xqdet.va``).

The cell has 212 transistors, 118 before the modes (kit cells counted by their devices). The added
94 are 16 transmission gates (32), the four holds and 58 in the static enable decode.

The qdet bench feeds an exact 50 % I pair (I- rising as I+ falls) and moves I+'s falling edge and I-'s
rising edge together by xdeg, so xdeg is the spacing error of the pair in degrees of the period. It
finds where ``dec`` flips in each swap state, with read 1 inverted as the logic does, and the row
takes their mean, which is what the logic keeps.

=======================================  ==================  ==================  ==================
qdet bench, schematic, 0.3 GHz           tt                  ss_hot              ff_cold
=======================================  ==================  ==================  ==================
duty null, mean of both reads (deg)      -0.003              -0.008              -0.010
duty null, read 0 / read 1 (deg)         -0.017 / +0.012     -0.008 / -0.008     -0.012 / -0.009
I/Q null, 0.2 to 0.3 GHz (deg)           -0.011 to +0.003    -0.008 to +0.011    -0.004 to -0.001
=======================================  ==================  ==================  ==================

The tt column at 0.3 GHz is from the deck of commit efe0306 run on the cell of commit 8e73932 (the
same cell), and tt at 0.2 and 0.25 GHz, ss_hot and ff_cold are from commit efe0306.

