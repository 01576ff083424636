.. -----------------------------------------------------------------------------
.. datasheet.rst : escrow_latch library datasheet
.. -----------------------------------------------------------------------------

##############################
escrow_latch library datasheet
##############################

1. Library
==========

escrow_latch is a standard-cell library for sky130A that keeps state in blocks
whose ground is switched by a footer. Each cell connects to the supply VPWR,
the switched ground VSSV and the true ground VGND. Footer cells join VSSV to
VGND in active mode and open in standby, when VSSV rises towards VPWR. Storage
that must keep its value sits between VPWR and VGND, which never switches, and
the rest of a block sits between VPWR and VSSV. The substrate is tapped to VGND
only. The circuits follow *Self-Retention of Data in Power-Gated Circuits*,
re-sized for the sky130_fd_pr devices.

The cells are generated from device PCells by the project's Rust workspace and
signed off with ``signoff``. At present the library contains the latch isolator ISOLAT_2,
the retention flip-flop RDFF_1, the inverter INV_4 and the physical cells FOOTER_8, SCP_4, TAP and FILL_1. The
other retention cells are open items (section 8).

2. Template
===========

A cell is 5.44 um high (16 tracks of 0.34 um) and a whole number of sites
wide. The site is ``escrow_latch_site``, 0.46 by 5.44 um, CLASS CORE, SYMMETRY
Y, so rows alternate R0 and MX and share their VSSV and VPWR rails. The VGND
track is not shared between rows.

The rails, well and implants are placed at the following heights in the cell.

==========  =====  ===========  ========
feature     layer  bottom (um)  top (um)
==========  =====  ===========  ========
VSSV rail   met1   -0.24        0.24
VPWR rail   met1   5.20         5.68
VGND track  met1   2.42         2.68
n-well      nwell  2.91         5.63
n implant   nsdm   -0.19        2.91
p implant   psdm   2.91         5.63
==========  =====  ===========  ========

The VGND track is 0.26 um wide because a via1 needs that much met1 to meet its
enclosure rule (via.4a). Signal pins are on li1 on the vertical grid
x = 0.23 + 0.46 k. Horizontal met1 tracks lie at y = 0.17 + 0.34 k, and
because 5.44 um is a multiple of 0.34 um they stay on that grid in MX rows.
Every signal pin holds at least one whole mcon centred on a met1 track whose
via pad (0.29 by 0.23 um, from the met1 enclosure of mcon of 0.06 and
0.03 um) keeps the met1 spacing of 0.14 um to the rails and the VGND track.
Tracks 6 and 8 beside the VGND track carry a minimum wire but no via pad,
which would come within 0.095 um of the track, so a pin in the gap above the
track reaches track 9. The n-well overhangs both cell edges by 0.19 um. Rail mcons
are kept on the same grid x = 0.23 + 0.46 k to make the cuts of mirrored rows
coincide.

TAP swaps the implants around its taps. It draws psdm between y = 0.19 and 2.53
around the substrate tap and nsdm between 3.29 and 5.25 around the well tap. It
keeps nsdm from -0.19 to 0.19 and psdm from 5.25 to 5.63 to avoid one implant
over the other where mirrored rows meet. The swapped implants stop 0.38 um
short of the well edge because their corners must keep nsdm.1 and psdm.1
spacing to the bands of the neighbouring cells.

TAP cells are placed by OpenROAD's tapcell with a distance of 14 um, so no cell
is more than 15 um from a tap. TAP has only the ports VPWR, VSSV and VGND
because its bodies are tied to those rails. Every other cell has VPWR, VSSV,
VGND, VPB (nwell) and VNB (substrate).

3. Cells
========

Signal li1 and poly keep 0.255 um and 0.105 um from the cell's upper and
lower edges, where the mirrored row puts its own shapes. Only rail ties on the
site grid come closer. The cells drawn so far have the following sizes and
devices.

========  =====  ==========  ===================================================
cell      sites  width (um)  devices
========  =====  ==========  ===================================================
ISOLAT_2  10     4.60        eight nfet_01v8 of W 0.65 um and eight pfet_01v8_hvt
                             of W 1.00 um, L 0.15 um
RDFF_1    20     9.20        fourteen nfet_01v8 of W 0.42 or 0.65 um and fourteen
                             pfet_01v8_hvt of W 0.42 to 1.00 um, L 0.15 um
INV_4     5      2.30        two nfet_01v8 of W 1.30 um, two pfet_01v8_hvt of
                             W 1.90 um, L 0.15 um
FOOTER_8  11     5.06        eight fingers of nfet_01v8, W 1.60 um, L 0.15 um,
                             and one pfet_01v8_hvt keeper of W 0.42 um, L 3.40 um
SCP_4     7      3.22        four fingers of pfet_01v8, W 1.80 um, L 0.15 um
TAP       1      0.46        substrate tap and well tap, no transistors
FILL_1    1      0.46        none
========  =====  ==========  ===================================================

3.1 ISOLAT_2
------------

ISOLAT_2 is the latch isolator of *Self-Retention of Data in Power-Gated
Circuits* (Section II-A). G1 is a clocked inverter from A into the latch node
N1, on while FENCE is low. A keeper clocked inverter closes the loop from N2
(the inverse of N1) while FENCE is high, and a two-finger inverter drives X,
so X follows A while FENCE is low and holds while FENCE is high. Every device
is on VPWR and VGND, and the clocked stacks leave no path from VPWR to VGND
when A floats between the rails. The devices lie in one n-row below the VGND
track and one p-row above it. Gates are contacted below the n-row, above the
p-row, or in the gap above the track where a gate is shared, and N1 and the
keeper's FB cross over on met1. The cell has the following ports.

=======  =========  ===========  ===========================================
pin      direction  layer        function
=======  =========  ===========  ===========================================
A        input      li1          data from the VSSV domain
FENCE    input      li1          high holds X
X        output     li1          isolated output, drive 2
VPWR     inout      met1         supply rail
VSSV     inout      met1         switched ground rail, no connection inside
VGND     inout      met1         true ground track
VPB      inout      nwell        n-well body
VNB      inout      pwell        substrate body
=======  =========  ===========  ===========================================

3.2 RDFF_1
----------

RDFF_1 is the master-slave retention flip-flop of *Self-Retention of Data in
Power-Gated Circuits* (Section II-A), drawn from ``spice/RDFF_1.spice``. Q
takes D at the rising edge of CLK while RET is low. The internal clock C is
the NOR2 of the inverted CLK and RET, so a high RET holds C low and keeps the
slave closed on its own feedback whatever CLK does. The input inverter, the
CLK inverter and the master latch are on VPWR and VSSV. The NOR2, the CB
inverter, the slave latch and the Q driver are on VPWR and VGND, so that the
slave and Q keep their value while VSSV is raised in standby.

The cell is 20 sites (9.20 um) wide. Each row holds 14 gates at the 0.46 um
pitch in three chains of diffusion, and the two gaps between the chains carry
C and S2 across the rows. The 14 pfets cannot be drawn as fewer than three
chains, because six of their nets (VPWR, N1, S2, C, CB and Q) each connect to
an odd number of them. Where pfets of different width meet in one chain, the
wider diffusion stops 0.25 um past its gate and the gates beside the step move
by up to 15 nm, so the step needs no column of its own. The gates lie in the
following order, each n gate below its p gate.

==================  ==============  ======================================
devices             gates x (um)    nfet sources
==================  ==============  ======================================
NOR2 (RET, N1)      0.92, 1.38      VGND track, one on a met1 strap
CLK and D inverter  2.76, 3.22      VSSV rail, met1 strap at x = 2.99 um
master latch        3.69 to 5.06    VSSV rail, met1 strap at x = 4.83 um
slave latch         5.54 to 6.91    VGND track, one column at x = 6.67 um
CB inverter         8.05            VGND track, shared with the Q driver
Q driver            8.52            VGND track
==================  ==============  ======================================

The n-row lies between y = 1.20 and 1.85 um and the p-row starts at 3.30 um.
The nfets of the VSSV domain lie between x = 2.53 and 5.29 um, and every
other nfet is in the VGND domain. C runs on li1 below the n-row and on met1
above the p-row, joined by an li1 spine at x = 2.07 um. CB runs on met1 above
the p-row, and each n gate of phase CB is joined to the p gate of phase CB
beside it by poly through the middle of the cell. Above the p-row the C line
lies on met1 track 14 and the CB line 10 nm above track 12, which keeps CB's
poly contacts 0.235 um from the p-diffusion (licon.9 with psdm.5a), so track 13
between them stays free. The master and slave feedback nodes cross on li1
below the n-row and in the gap above the VGND track. The cell has the
following ports.

=======  =========  ===========  ===========================================
pin      direction  layer        function
=======  =========  ===========  ===========================================
CLK      input      li1          clock, rising edge, at x = 2.53 um
D        input      li1          data from the VSSV domain, at x = 3.45 um
RET      input      li1          high holds Q and ignores CLK, at x = 1.15 um
Q        output     li1          stored data, at x = 8.97 um
VPWR     inout      met1         supply rail
VSSV     inout      met1         switched ground rail, input side and master
VGND     inout      met1         true ground track, clock, slave and Q
VPB      inout      nwell        n-well body
VNB      inout      pwell        substrate body
=======  =========  ===========  ===========================================

3.3 INV_4
---------

INV_4 is an inverter on VPWR and VSSV. Its two fingers share the drain column
that crosses under the VGND track, and the input is contacted in the gap above
the track. The cell has the following ports.

=======  =========  ===========  ===========================================
pin      direction  layer        function
=======  =========  ===========  ===========================================
A        input      li1          input
Y        output     li1          inverted output, drive 4
VPWR     inout      met1         supply rail
VSSV     inout      met1         switched ground rail, n-channel sources
VGND     inout      met1         true ground track, no connection inside
VPB      inout      nwell        n-well body
VNB      inout      pwell        substrate body
=======  =========  ===========  ===========================================

3.4 FOOTER_8
------------

FOOTER_8 is the footer switch with its standby keeper. The eight nfet_01v8
fingers lie below the VGND track. Their drains are on VSSV and their sources on
VGND, with 4 licons per source and drain column and a met1 strap on each
column. A via1 with a met2 landing sits on the VGND track at x = 2.53 um, and
FOOTER_8 must be placed under one of the block's met2 VGND straps.

The keeper is a pfet_01v8_hvt from VPWR to VSSV in the n-well, gated by
SLEEP_B, so it conducts only in standby. sky130 has no high-threshold nfet, and
without the keeper the footer's off current pulls VSSV down after the SCP
pulse (to 51% of VDD at sf in the first release). Each footer carries the
keeper that supplies its own off current, so the balance holds for any number
of footers. The keeper's drain reaches the last footer drain column on li1
under the VGND track.

The keeper should be as weak as possible, because it adds leakage in active
mode, a crowbar current while SLEEP_B switches, and a current that a Q(V)
measurement of the block must subtract. A W of 0.42 um and an L of 3.40 um is
the longest single finger whose two contacts land on the site grid within
11 sites. Even this keeper holds VSSV above 99.99% of VDD at every corner
(section 4), so a longer L would need a wider cell and gain nothing that a
row checks.

All gates join one poly plate in the gap above the VGND track, as in INV_4,
and SLEEP_B is contacted there at x = 2.53 um. A met1 wire can leave that
contact to either side, which OpenROAD could not do on the first FOOTER_8,
whose contact sat between the met1 straps below the diffusion (section 5.1).
The cell has the following ports.

=======  =========  ===========  ===========================================
pin      direction  layer        function
=======  =========  ===========  ===========================================
SLEEP_B  input      li1          footer and keeper gate, high in active mode
VPWR     inout      met1         supply rail, keeper source
VSSV     inout      met1         switched ground rail, footer and keeper drains
VGND     inout      met1, met2   true ground track and via1 landing
VPB      inout      nwell        n-well body, keeper body
VNB      inout      pwell        substrate body
=======  =========  ===========  ===========================================

The Liberty describes FOOTER_8 as a coarse-grain switch (switch_cell_type
coarse_grain) whose VSSV is an internal ground that follows VGND while
SLEEP_B is high. The keeper changes none of these attributes. It adds about
5.7 fF to SLEEP_B, which the characterisation in ``make liberty`` gave as
23.3 fF at tt and 22.5 fF at ss.

3.5 SCP_4
---------

SCP_4 is the sleep charge pump, with 5 licons per source and drain column. Its
sources are on VPWR, and its drains reach VSSV on an li1 plate that runs under
the VGND track. The drain columns enclose the gap between the source columns,
so the gate bar is contacted on poly left of the device, where PULSE_B
reaches met1 track 9 on the grid line x = 0.23 um. The cell has the following
ports.

=======  =========  ===========  ===========================================
pin      direction  layer        function
=======  =========  ===========  ===========================================
PULSE_B  input      li1          pump gate, low while VSSV is charged
VPWR     inout      met1         supply rail, pump sources
VSSV     inout      met1         switched ground rail, pump drains
VGND     inout      met1         true ground track
VPB      inout      nwell        n-well body
VNB      inout      pwell        substrate body
=======  =========  ===========  ===========================================

3.6 TAP
-------

TAP ties the n-well to VPWR and the substrate to VGND (LEF class CORE WELLTAP).
The cell has the following ports.

=======  =========  ===========  ===========================================
pin      direction  layer        function
=======  =========  ===========  ===========================================
VPWR     inout      met1         supply rail and well tap
VSSV     inout      met1         switched ground rail, no connection inside
VGND     inout      met1         true ground track and substrate tap
=======  =========  ===========  ===========================================

3.7 FILL_1
----------

FILL_1 carries the rails, the VGND track, the well and the implant bands only
(LEF class CORE SPACER). The cell has the following ports.

=======  =========  ===========  ===========================================
pin      direction  layer        function
=======  =========  ===========  ===========================================
VPWR     inout      met1         supply rail
VSSV     inout      met1         switched ground rail
VGND     inout      met1         true ground track
VPB      inout      nwell        n-well body
VNB      inout      pwell        substrate body
=======  =========  ===========  ===========================================

4. Results
==========

All figures in this section come from the sign-off run
``signoff run signoff/escrow_latch.toml`` with the seven cells of section 3,
tt to fs, on the extracted layout netlists. FOOTER_8 and SCP_4 are extracted
with resistance and capacitance, the other cells with capacitance. Every
simulation of the project and of sign-off sets ngspice's gmin to 1e-15 S,
because the default of 1e-12 S from every node to ground is larger than the
leakage of a whole cell. The corners of that run are listed in the following
table.

======  =======  =======  ================
corner  process  VDD (V)  temperature (°C)
======  =======  =======  ================
tt      tt       1.80     25
ss      ss       1.60     100
ff      ff       1.95     100
sf      sf       1.80     25
fs      fs       1.80     25
======  =======  =======  ================

The specification rows of the drawn cells gave the following values. Limits
are the specification's, and the worst value is given with its corner.

======================  ============  =======  =======  ======  ======================================================
row                     limit         tt       worst    corner  condition
======================  ============  =======  =======  ======  ======================================================
footer_ron              max 150 ohm   92.2     134.6    ss      1 mA from VSSV into VGND, SLEEP_B at VDD
footer_off_leakage      max 50 nA     0.005    1.23     ff      SLEEP_B low, VSSV at VDD
footer_wake             max 2.0 ns    0.88     1.25     ss      SLEEP_B rising until VSSV is below 5% of VDD, 2 pF on VSSV precharged to VDD
scp_on_current          min 0.6 mA    1.149    0.808    ss      PULSE_B low, VSSV held at 0 V
scp_charge              min 97 %      100.2    99.8     ss      VSSV in % of VDD after a 5 ns PULSE_B low pulse into 1 pF, footer off
tap_supply_isolation    max 1 nA      0        0        all     largest supply current of TAP, VSSV at half VDD
fill_supply_isolation   max 1 nA      0        0        all     largest supply or body current of FILL_1, VSSV at half VDD
isolat_retained         min 1         1        1        all     X kept for both values through the power-down and power-up order
isolat_vssv_standby     min 90 %      99.9999  99.993   ff      VSSV at the end of a 5 us standby after one 5 ns PULSE_B pulse
isolat_standby_current  max 1 uA      1e-05    0.002    ff      current into VGND late in standby, larger of the two stored values
rdff_retained           min 1         1        1        all     Q kept for both values through the power-down and power-up order
rdff_vssv_standby       min 90 %      99.9999  99.993   ff      VSSV 2 ns before SLEEP_B rises, lower of the two copies
rdff_standby_current    max 1 uA      2e-05    0.0015   ff      current into VGND late in standby, larger of the two copies
isolat_margin           min 100 mV    732.4    664.1    sf      least gate offset that flips the ISOLAT_2 latch in retention, ramped in over 1 us and held while VSSV ramps in 10 us
rdff_margin             min 100 mV    730.5    634.8    sf      least gate offset that flips the RDFF_1 slave in retention, ramped in over 1 us and held while VSSV ramps in 10 us
isolat_snm_sigmas       min 6         40.47    40.47    tt      butterfly noise margin of ISOLAT_2, mean over sigma of 30 mismatch draws, two samples at tt
rdff_snm_sigmas         min 6         24.98    23.49    tt      butterfly noise margin of RDFF_1, mean over sigma of 30 mismatch draws, two samples at tt
isolat_snm_least        min 100 mV    683.5    683.5    tt      butterfly noise margin of the least of 30 mismatch draws of ISOLAT_2, two samples at tt
rdff_snm_least          min 100 mV    630.4    630.4    tt      butterfly noise margin of the least of 30 mismatch draws of RDFF_1, two samples at tt
footer_keeper_leakage   max 1 nA      0.001    0.003    ff      current into VSSV held at 0 V, SLEEP_B at VDD
footer_keeper_crowbar   max 1 %       0.009    0.025    ff      peak current through keeper and footer over a DC sweep of SLEEP_B, in % of the footer's on current
standby_settled_vssv    min 97 %      100.0    99.993   ff      VSSV where leakage balances, FOOTER_8 and SCP_4 off, INV_4 load in each input state
footer_burst_peak       max 20 %      43.7     43.7     tt      missed: peak VSSV over one FOOTER_8 for a cycle's charge at the 1% average drop in 0.3 ns
======================  ============  =======  =======  ======  ======================================================

The power-cycle bench ``retention_isolat`` drives A from an INV_4 on VSSV, as
in the block, and gives each stored value its own VSSV net of 1 pF with a
FOOTER_8 and an SCP_4. Standby lasts 5 us, and the VSSV-domain data turns over
halfway through it. Its VSSV row reads the level that the pump left, because
leakage moves VSSV by about 1 mV a microsecond. The level at which VSSV
settles is given by the standby_settled_vssv row, whose bench solves the
operating point with one FOOTER_8 and one SCP_4 off and an INV_4 on VSSV, with
the INV_4 input low on one VSSV net and high on another. The power-cycle
bench voids its own run when the standby current reads below -10 pA, ten
times ngspice's abstol, because such a figure is a fault of the run and
sign-off does not judge the sign of a figure listed in ``as_printed``.

The keeper's current in active mode is a few pA at every corner (0.96 pA at
tt, 2.8 pA at ff). The footer_crowbar bench takes the peak VPWR current over a
DC sweep of SLEEP_B with VSSV left to the keeper and the footer. At each
SLEEP_B level the current that passes both devices is at most the smaller of
the two, and with VSSV free the two are equal, so this peak bounds the
crowbar of an edge of any rate. It was 0.49 uA at tt against a footer on
current of 5.60 mA at VDD across it. The keeper's current at the start of
standby, SLEEP_B low and VSSV at 0 V, was 2.72 uA at tt, 1.47 uA at ss and
4.28 uA at ff (``signoff sim signoff/escrow_latch.toml footer_crowbar``),
against an SCP_4 on current above 0.8 mA.

The footer off current stays below 1.3 nA at every corner, the largest at ff.

The hand checks of ``escrow handcheck`` compare three of these tt figures with a
single-device ngspice run. The footer's hand on-resistance adds the contact
count times the licon and mcon resistance of the kit's Magic technology file
(185 ohm a licon on n-diffusion, 585 ohm on p-diffusion, 9.3 ohm an mcon). The
same run gave the following pairs.

==================  =========  =========================================  ==========
figure              extracted  hand                                       difference
==================  =========  =========================================  ==========
footer_ron          92.2 ohm   86.0 ohm (device 64.2, contacts 21.9)      7.2 %
scp_on_current      1.149 mA   1.174 mA (behind 99.2 ohm of contacts)     2.1 %
footer_off_leakage  0.005 nA   0.005 nA (device alone)                    1.7 %
==================  =========  =========================================  ==========

4.1 Timing and power
--------------------

ISOLAT_2 and INV_4 are characterised by ``escrow characterize`` on the
netlists that ``signoff extract`` writes, at tt and ss, with the kit's
combined models and one ngspice process for each cell and corner. Delay and
transition tables are 7 by 7 over input slew and load, delay at 50% of VDD
and transition from 20% to 80%, with a straight input ramp. Setup and hold of
A against FENCE rising are found by bisection to 0.1 ps. A setup run passes
when X settles within 10% of the correct rail and its delay from the A edge
is at most 5% longer than with early data. A hold run passes when X also
stays within a quarter of the supply of its stored value from the close to
the end. The bisections run with a relative tolerance of 1e-4 and time steps
of at most 200 ps, where the tables use 1e-5 and 50 ps, which halves their
time and moved the limits of RDFF_1 by at most 4 ps. Leakage is given for
every input state, and for ISOLAT_2 for each stored value. The Liberty of
this revision (``make model-views``) gave the following figures, with delays
and transitions interpolated at an input slew of 0.1 ns and a load of 5 fF,
and constraints at slews of 0.01 ns on both pins.

================================  ============  ============  ====
figure                            tt            ss            unit
================================  ============  ============  ====
INV_4 A to Y, rise / fall         64.6 / 29.4   78.7 / 45.7   ps
INV_4 A capacitance               8.9           8.7           fF
ISOLAT_2 A to X, rise / fall      164 / 280     253 / 410     ps
ISOLAT_2 FENCE to X, rise / fall  227 / 247     335 / 364     ps
ISOLAT_2 setup, rise / fall       97 / 234      163 / 349     ps
ISOLAT_2 hold, rise / fall        -71 / -202    -120 / -309   ps
ISOLAT_2 A / FENCE capacitance    2.4 / 5.2     2.4 / 5.1     fF
ISOLAT_2 leakage, least to most   3.7 to 11.4   17.9 to 27.8  pW
================================  ============  ============  ====

Sign-off's models checks (logic, liberty, arcs) re-simulate these tables and
pass in the sign-off run of section 4. X falls slowly because G1 pulls N1 up
through two stacked pfet_01v8_hvt devices of W 1.00 um.

RDFF_1 is characterised in the same way, with the delay tables of CLK to Q
(rising_edge) and RET to Q (falling_edge) over the drive-1 loads of the kit's
sky130_fd_sc_hd__dfxtp_1 (0.5 fF to 162 fF). The RET to Q arc is the capture
that a falling RET makes while CLK is high. Every constraint run starts by
storing a value with a sharp CLK pulse. Setup and hold of D against CLK rising
store the value opposite to the one captured, so that Q switches at the CLK
edge, and pass on the criteria of ISOLAT_2 with the delay taken from the CLK
edge. A hold run watches the stored value from twice the early-data delay
after the edge.

RET falling is constrained against CLK falling as a ``hold_falling`` check
with a fall_constraint table only. A run stores a value, turns D to the other
value, raises RET and then CLK, and lets RET fall the searched time after CLK
falls. It passes when Q stays within a quarter of the supply of the stored
value and ends within 10% of it. Each entry is the later of the limits of
the two stored values. A negative entry means that RET may fall that long
before CLK, because so short a pulse of the internal clock does not move the
slave. RET rising moves nothing and has no constraint. That RET must be low
when CLK rises is part of the function (clocked_on ``CLK&!RET``) and not a
constraint, since a later fall of RET only moves the capture to RET's edge.
OpenSTA checks the ``hold_falling`` entry against the falling edge of CLK
that launches RET, so RET must be launched from that edge. A RET launched
from the rising edge is checked against the fall half a cycle earlier, and
its fall while CLK is high is then not flagged.

The minimum widths of the CLK high and low pulses are found by bisection on
the width, with the setup criterion taken from the rise that captures, and
the larger limit of the two stored values is kept. At slews of 0.5 ns and
1.5 ns a pulse as narrow as its own ramp still passes, so the ramp is given.
Leakage is given for the 16 states of CLK, D, RET and the stored Q.

In Liberty, RDFF_1 is an ``ff ("IQ","IQ_N")`` group with clocked_on
``CLK&!RET`` and next_state ``D``. The cell carries ``retention_cell :
"slave_retention"`` and RET carries ``retention_pin (save_restore, 0)``,
because RET is low in normal operation. OpenSTA 3.1 reads the file with no
warning (it passes over both retention attributes), and so does Yosys. CLK
and D are related to VSSV, and RET and Q to VGND.

The same Liberty gave the following RDFF_1 figures, delays at an input slew
of 0.1 ns and a load of 5 fF and constraints at slews of 0.01 ns on both
pins.

=================================  ==================  ==================  ====
figure                             tt                  ss                  unit
=================================  ==================  ==================  ====
RDFF_1 CLK to Q, rise / fall       559 / 480           906 / 764           ps
RDFF_1 RET to Q, rise / fall       543 / 464           865 / 723           ps
RDFF_1 setup of D, rise / fall     -148 / 32           -229 / 91           ps
RDFF_1 hold of D, rise / fall      213 / 67            342 / 17            ps
RDFF_1 hold of RET falling         -225                -356                ps
RDFF_1 CLK pulse, high / low       284 / 192           473 / 354           ps
RDFF_1 CLK / D / RET capacitance   1.91 / 1.99 / 1.94  1.87 / 1.94 / 1.90  fF
RDFF_1 leakage, least to most      12.5 to 21.6        22.5 to 29.0        pW
=================================  ==================  ==================  ====

On the schematic the same characterisation gave a CLK to Q of 311 ps rising
and 271 ps falling at tt, so the drawn cell's wiring and junctions nearly
double the delay. The internal clock C alone carries 4.1 fF of wiring across
the 20 sites. A faster RDFF_1 (a wider NOR2 and CB inverter, or a shorter
clock spine) is an open item of section 8.

The hold of D rising is long because the master's transmission gate closes
only after CLK has passed the clock inverter, the NOR2 and the CB inverter,
while D reaches it through one inverter.

Energy is taken from the supplies over the window after the measured edge,
less the leakage of the state in which the window ends and, on a rising
output, less the C V^2 that the supply puts into the load. Each joule is
booked once. An input pin's own internal_power table carries no condition and
holds what an edge of that pin costs while the output stays still (CLK with D
low, D and RET with CLK low, FENCE with A low, A with FENCE high). OpenSTA
books it on every edge of the pin. An output's table against a related pin
holds the energy of the edge that moves the output less the related pin's own
table at the same slew, for the edge that OpenSTA takes as the cause (a rising
CLK for Q, a falling RET or FENCE, and the A edge of the same sense for X).
OpenSTA adds that table on every edge of the output and shares it among the
related pins by their activity and condition, so an edge that moves the output
is booked once and in full. INV_4 has no table on A, so the tables of Y hold
the whole edge. At an input slew of 0.1 ns and 5 fF at tt, a rising CLK that
moves Q takes 48.6 fJ, of which the CLK pin books 26.9 fJ and Q books 21.7 fJ
on a rising and 19.3 fJ on a falling Q. The Liberty written before this
booking held the whole 48.6 fJ on Q, so every clock edge that moved Q was
booked with the CLK pin's share twice.

The script test ``tests/openroad/test_power.sh`` (``make power``, part of
``make check`` after ``make liberty``) proves the booking with OpenSTA. It
builds a one-cell netlist for each of RDFF_1 and ISOLAT_2 and runs
report_power at tt on the Liberty that ``make liberty`` has just written. CLK
or FENCE is a clock of 6 ns with a 50% duty, D or A turns every second cycle
(activity 0.5 a period, duty 0.5), RET is held low, every edge takes 0.1 ns
from 20% to 80%, and the output drives 5 fF. D moves 1.8 ns before CLK rises,
and A moves 1.5 ns after FENCE rises, so X follows A when FENCE falls. The
same sequence runs in ngspice on ``build/extracted/CELL.spice`` with the
characteriser's header and one thread, and the power from VPWR and VPB is
averaged over eight cycles that hold four output edges. The test checks the
output level after each capture. The report must lie within 10% of the
transient. A copy of the Liberty with the related pin's own energy added back
to the output's tables (the rising CLK energy on Q, the falling FENCE energy
on X) must miss by more than 10%. The test's run on the Liberty of this
revision's ``make liberty`` gave the following figures.

========  =================  ==============  ==========  ==================  ==========
cell      report_power (uW)  transient (uW)  difference  share twice (uW)    difference
========  =================  ==============  ==========  ==================  ==========
RDFF_1    12.97              12.85           +0.9 %      15.18               +18.1 %
ISOLAT_2  5.452              5.376           +1.4 %      6.378               +18.6 %
========  =================  ==============  ==========  ==================  ==========

For ISOLAT_2, OpenSTA weighs the X table against A by 0.2 and the one against
FENCE by 0.8, whatever edge moved X. The two differ by 1.6 fJ at this point,
so the split moves the total by 0.5%. The pin tables of RDFF_1 are measured
in normal operation (CLK and D with RET low, RET with CLK low), so an edge of
CLK while RET is high, or of RET while CLK is high, is booked at those
figures. Both happen only around standby.

Each result file records its corner and an FNV-1a hash of the netlist that it
was measured on. ``escrow liberty`` writes the Liberty of every corner to which
the limits file gives a ``lib``, or of none, and refuses a result whose corner
or netlist hash differs from the limits file and the netlist as they stand.
Results of a corner without a ``lib`` are an error.

4.2 RDFF_1 power cycle
----------------------

The power-cycle bench ``retention_rdff`` holds two copies of RDFF_1, one for
each stored value. Each copy has its own VSSV net of 1 pF with a FOOTER_8, an
SCP_4 and an INV_4 on VSSV that drives D, and its VGND returns to ground
through its own 0 V source. The bench applies the library's power-down and
power-up order with the times in the following table.

==============  =============================================================
time            event
==============  =============================================================
2 ns            CLK rises for 5 ns and writes the stored value
10 ns           RET rises
15 ns           SLEEP_B falls
20 ns           PULSE_B is low for 5 ns
2.515 us        the INV_4 inputs turn over, so D becomes the opposite value
2.765 us        CLK pulses for 5 ns, and again at 3.015 us
5.014 us        CLK rises and stays high over the wake
5.015 us        SLEEP_B rises
5.025 us        CLK falls
5.035 us        RET falls, with CLK low
5.044 us        Q is read
==============  =============================================================

The first clock inverter is on VSSV, so n1 stays high through standby
whatever CLK does. CLK is therefore held high while VSSV settles, where n1
falls and only RET keeps the internal clock low. In a probe run at tt with RET
held low, that pulse loaded the turned data into both copies, and
``retained`` read 0. D stays at the opposite value through RET falling.

``retained`` is 1 when Q holds the stored value at RET rising, stays on its
side of half VDD from then on, and holds it 9 ns after RET falls, for both
copies. ``vssv_standby_pct`` is the lower VSSV of the two copies 2 ns before
SLEEP_B rises, and ``standby_ua`` the higher current into VGND averaged from
1 us before SLEEP_B rises to that time. The deck voids its
run when that current reads below -10 pA, as ``retention_isolat`` does.

The sign-off run of section 4 gave the following values on the extracted
layout.

======  ========  ============  ====================
corner  retained  VSSV (%)      standby current (pA)
======  ========  ============  ====================
tt      1         99.9999       15.3
ss      1         99.9987       80.3
ff      1         99.993        1542
sf      1         99.9997       31.5
fs      1         99.9999       13.8
======  ========  ============  ====================

The planted fault ``tests/faults/rdff_slave_on_vssv.patch`` moves the sources
of the slave latch's n-channel devices (XN10 and XN12) from VGND to VSSV in
the generator and the schematic together, so LVS still passes. Sign-off's
faults check applies it to a copy, rebuilds the cells and runs rdff_retained,
which read 0 at all five corners in the same run.

Before the layout existed, two altered schematics were run on the schematic
netlists (``signoff sim signoff/escrow_latch.toml retention_rdff --corner C
--schematic``) at all five corners.
With the sources of the slave latch's n-channel devices (XN10 and XN12) moved
from VGND to VSSV, ``retained`` read 0 at every corner. Q of the copy storing
1 fell to about 0 V in standby and came back to VDD after wake, so it is the
mid-rail test in standby that catches this fault. With the n1 pull-down of
the internal clock (XN6) moved to VSSV and RET's series pfet (XP6) held on,
which is the clamp of the first finding of the design review, VSSV ended between 0.55% (sf) and 1.10% (ff) of VDD and
the standby current was 1.48 uA (ss) to 4.85 uA (ff), so rdff_vssv_standby and
rdff_standby_current failed while ``retained`` stayed 1.

4.3 Kit comparison
------------------

``escrow compare CELL`` sets a storage cell beside its nearest
sky130_fd_sc_hd cell. It reads both Liberty files of the tt corner, the
library's own and the kit's from the PDK, and interpolates every table
bilinearly at an input slew of 0.1 ns and a load of 5 fF. A point outside a
table's index fails, because tables are not extrapolated. Where several
timing or internal_power groups match, the largest value is taken. The report
is written to ``build/compare/CELL.txt`` and printed.

In both libraries the clock pin's own table is booked on every clock edge, and
the report adds its rise and fall energy. The output's tables against the
clock hold what an edge that moves the output costs beyond the clock pin's own
share, as section 4.1 describes for the project. The kit's dfxtp_1 holds
17.8 fJ on a rising and 19.1 fJ on a falling Q at 0.01 ns and 0.5 fF, against
17.8 fJ on a rising CLK (read from the kit's Liberty, the kit cell was not
simulated here). The libraries differ in the load. The project takes the
load's whole C V^2 from a rising output edge and nothing from a falling one.
The kit's output tables rise and fall with the load by about half of C V^2
each, so the kit takes half from each edge. At 162 fF and 0.01 ns, dfxtp_1
books 0.278 pJ on a rising Q and -0.241 pJ on a falling Q, where half of C V^2
is 0.262 pJ. Only the sum of rise and fall energy of the output is alike in
both, and that sum is reported.

The kit's leakage_power was made with other model versions, so leakage is
measured afresh. One ngspice DC run (``op``) holds both extracted netlists
from ``signoff extract`` (which writes the kit cell to
``build/extracted/CELL.spice`` as it does the library's), a copy for every
input state and each stored value that the state can hold, with the kit's
combined models. A transient run of the same copies first writes each state,
and its final node voltages seed the DC run (``.nodeset``). Every output is
checked against its stored value. Leakage is the power from VPWR and VPB with
gmin at 1e-15 S, as in every simulation of the project. Lowering gmin
further to 1e-18 S moved no state of either cell by more than 0.03 pW. With
ngspice's default gmin the same deck gave 0.028 to 0.036 nW for the six
ISOLAT_2 states, which is what the first ISOLAT_2 Liberty held before the
project lowered gmin everywhere.

RDFF_1 against sky130_fd_sc_hd__dfxtp_1 gave the following figures in
``escrow compare RDFF_1``, on the Liberty and extracted netlists of this
revision, whose Liberty books each joule once (section 4.1). The ratio is project over kit, and none is given where the signs differ.

=================================  ====  ======  =====  =====
figure                             unit  RDFF_1  kit    ratio
=================================  ====  ======  =====  =====
area                               um2   50.05   20.02  2.50
CLK to Q delay, Q rising           ps    559     335    1.67
CLK to Q delay, Q falling          ps    480     321    1.50
Q transition, rising               ps    73      61     1.19
Q transition, falling              ps    44      37     1.20
setup, D rising                    ps    -143    59     none
setup, D falling                   ps    54      122    0.44
hold, D rising                     ps    214     -35    none
hold, D falling                    ps    47      -64    none
CLK capacitance                    fF    1.91    1.79   1.07
CLK rise + fall energy, Q still    fJ    56.7    39.8   1.42
CLK energy, Q rise + fall          fJ    40.9    38.5   1.06
leakage, mean of 16 and 8 states   pW    15.0    15.3   0.99
leakage, largest state             pW    21.5    20.5   1.05
=================================  ====  ======  =====  =====

RDFF_1 is two and a half times the kit's area, because its row is twice as
tall and it is 20 sites wide against the kit's 16, and about 1.6 times as
slow. Its hold of D rising is positive where the kit's is negative, because
the master's transmission gate closes only after CLK has passed three gates.
A block that uses RDFF_1 must therefore meet a hold of about 0.21 ns at tt and
0.34 ns at ss on every D path. The mean leakage is within 2% of the kit's
and the largest state within 5%.

ISOLAT_2 against sky130_fd_sc_hd__lpflow_inputisolatch_1 (pins FENCE, A and
X against SLEEP_B, D and Q) gave the following figures in ``escrow compare
ISOLAT_2``.

=================================  ====  ========  =====  =====
figure                             unit  ISOLAT_2  kit    ratio
=================================  ====  ========  =====  =====
area                               um2   25.02     13.76  1.82
FENCE to X delay, X rising         ps    227       296    0.77
FENCE to X delay, X falling        ps    247       351    0.70
X transition, rising               ps    49        74     0.67
X transition, falling              ps    53        81     0.66
setup, A rising                    ps    117       -9     none
setup, A falling                   ps    323       313    1.03
hold, A rising                     ps    -89       23     none
hold, A falling                    ps    -272      -209   1.30
FENCE capacitance                  fF    5.17      1.65   3.13
FENCE rise + fall energy, X still  fJ    14.1      25.0   0.56
FENCE energy, X rise + fall        fJ    57.6      35.9   1.60
leakage, mean of 6 states          pW    7.80      7.68   1.02
leakage, largest state             pW    11.2      8.18   1.37
=================================  ====  ========  =====  =====

The RDFF_1 delay of the project's own Liberty is re-simulated by sign-off's
arcs check within 5% or 2 ps. The kit's delay is read from its Liberty, and
the test ``the_kit_liberty_by_hand`` (studies crate) checks the reading of
dfxtp_1's Q falling delay at this point against a hand interpolation of its
table. The kit's tables themselves are not re-simulated here.

4.4 Retention margin
--------------------

The retention margin of a storage cell is the smallest threshold offset at
which its cross-coupled pair loses the stored value while the cell is in
retention. ``escrow margin CELL`` reads the netlist that sign-off extracted
and finds the devices of the pair by their gate nets. These are the storage
nodes that the library names for the cell (N1 and N2 of ISOLAT_2, S1 and S2 of
RDFF_1), never device numbers, because sign-off renumbers devices. A copy of
the netlist moves every loop gate of a node onto its own net, and a voltage
source from the node to that net then sits in series with each of those
gates. Clock and enable gates and the output stage keep their nets. The
sources of one copy follow one offset waveform, with the signs that oppose its
stored value, so the gates of the high node are lowered and those of the low
node raised. This is the sense of Seevinck's static noise margin.

The cell is written and put into retention with the sources at zero. The
offsets then ramp in over 1 us, and once they are full VSSV ramps from 0 V to
VDD in 10 us. VSSV is a forced source, and an INV_4 on it drives A of ISOLAT_2
or D of RDFF_1, as in the block. RDFF_1's master and first clock inverter are
on VSSV inside the cell and follow the ramp too. The stimulus of each cell is
in ``benches/margin/CELL.sp`` and has the times in the following table.

=========  ============================================  ==============================================
time       ISOLAT_2                                      RDFF_1
=========  ============================================  ==============================================
0          FENCE low, G1 writes N1 from A                RET low, the master follows D
2 ns                                                     CLK rises and the slave takes the value
5 ns       FENCE rises and the keeper holds N1           CLK falls and the slave holds S1
8 ns                                                     RET rises and keeps the internal clock low
100 ns     the offsets start to ramp from 0 mV           the offsets start to ramp from 0 mV
1.1 us     the offsets are full and VSSV starts to rise  the offsets are full and VSSV starts to rise
11.1 us    VSSV reaches VDD                              VSSV reaches VDD
12.099 us  the storage nodes are read                    the storage nodes are read
=========  ============================================  ==============================================

Each run writes the storage nodes, the offset and VSSV of both copies to a
waveform file, which the search reads back. A run flips when either storage
node crosses half of VDD between the hold time (5 ns) and the reading time,
and both nodes end on the other side. The time of the flip is the first such
crossing, taken on a straight line between the points of the waveform, and the
offset and VSSV at the flip are read at that time. A flip during the offset
ramp, during the VSSV ramp or after it is a retention flip. A flip before
100 ns came with the sources at zero, so it is a failed capture and never a
margin, and it fails the search. A crossing from which the pair recovers is
neither a hold nor a flip, and it fails the search too.

Both stored values are searched in lockstep, as two copies in one deck, so
each transient advances both searches. The bisection runs between 0 and
1000 mV, which lies above half of every corner's supply. A copy that flips at
0 mV or holds at 1000 mV fails the search. Nine halvings bring the bracket to
1.95 mV (the limit is 2 mV in at most 12 steps). Two further runs then check
the result. Each copy must flip at its found offset and hold at 10 mV less. A
failed ngspice run, a missing waveform file, a value that is not a number, a
missing column, a time that runs backwards or a failed check ends the command
with an error and no figure, so the row fails.

The edge margin is found by a second search with the offsets present from the
start of the run, as the search applied them before the ramp was added. Its
runs stop at 100 ns, where the ramp would begin, so a flip in them happens at
the FENCE or CLK edge that closes the cell. With the offsets present, a later
flip would be a retention flip, which the first search already finds, so the
edge runs need not go on. Both searches run in one ngspice session with the
models loaded once, 26 transients in all.

The benches ``margin_isolat`` and ``margin_rdff`` run ``escrow margin`` as
sign-off command benches on sign-off's own header and extracted netlists of
the cell and INV_4, with gmin at 1e-15 S. Each prints the figures in the
following table, where LABEL names the first storage node and its stored
value (n1_high, s1_low).

=======================  ============================================================
figure                   meaning
=======================  ============================================================
offset_LABEL_mv          retention margin of the stored value
flip_check_LABEL_mv      offset of the check run that flipped, the found offset
hold_check_LABEL_mv      offset of the check run that held, 10 mV less
flip_time_LABEL_us       time of the flip in the check run at the found offset
flip_offset_LABEL_mv     offset that the sources applied at that flip
flip_vssv_LABEL_mv       VSSV at that flip
edge_offset_LABEL_mv     edge margin of the stored value
edge_flip_time_LABEL_us  time of the flip in the edge check run at the found offset
offset_mv                retention margin, the smaller of the two stored values
edge_offset_mv           edge margin, the smaller of the two stored values
=======================  ============================================================

The rows isolat_margin and rdff_margin judge ``offset_mv``, the retention
margin, against 100 mV at every corner. The run ``signoff run
signoff/escrow_latch.toml --only spec`` on this revision gave the margins in
the following table, in mV. Where the edge margin is smaller than the
retention margin it is given in parentheses, and the worst corner of each
cell is in bold.

=================================  =====  =============  =====  =============  =============
cell and stored value              tt     ss             ff     sf             fs
=================================  =====  =============  =====  =============  =============
ISOLAT_2, N1 high (X low)          740.2  681.6          695.3  675.8          767.6 (763.7)
ISOLAT_2, N1 low (X high)          732.4  671.9          695.3  664.1          765.6
ISOLAT_2 margin (isolat_margin)    732.4  671.9          695.3  **664.1**      765.6 (763.7)
RDFF_1, S1 high (Q high)           730.5  671.9          664.1  634.8          761.7
RDFF_1, S1 low (Q low)             744.1  699.2 (666.0)  707.0  656.2 (654.3)  775.4
RDFF_1 margin (rdff_margin)        730.5  671.9 (666.0)  664.1  **634.8**      761.7
=================================  =====  =============  =====  =============  =============

Every check run of that sign-off run flipped at the found offset and held
10 mV below it, and every copy that held kept its value through the whole
VSSV ramp. Both cells are above the goal of 200 mV at every corner, by a
factor of more than three, and sf is the worst corner of both. Every
retention flip of a check run came between 1.090 and 1.120 us, at the end of
the offset ramp or within 20 ns after it, with VSSV at 3.2 mV or less, so the
VSSV ramp flipped no copy that the offsets had not already brought to its
limit. The offset at the flip lay between the hold check and the found offset.
At tt the N1 low copy of ISOLAT_2, for example, flipped at 1.0947 us, when its
offset had reached 728.6 of its 732.4 mV.

The edge flips came between 5.5 and 36.7 ns, within 32 ns of the edge that
closes the cell. The edge margin is below the retention margin of its stored
value in three places, and below the cell's margin at two corners, RDFF_1 at
ss (666.0 against 671.9 mV) and ISOLAT_2 at fs (763.7 against 765.6 mV). The
largest gap is that of RDFF_1's S1 low at ss, 33.2 mV. A run of its edge deck
at 670 mV showed why. The operating point with the offsets present holds S1
high, so the CLK pulse must write S1 low against that state, and S2 reaches
only 1.24 V of the 1.6 V supply before CLK falls. The closing slave then
returns to S1 high within about 1 ns. The edge margin therefore depends on
the state in which the operating point leaves a copy, while the retention
margin does not, because its copies are written with the sources at zero.

A common offset is not the same number of sigma for the n-channel and the
p-channel devices, so the margin is given in mV only. The time of the search
is given in section 7.

4.5 Butterfly noise margin and mismatch
---------------------------------------

The butterfly noise margin of a storage pair is the side of the largest
square that fits between the two transfer curves of the pair, opened at its
storage nodes (N1 and N2 of ISOLAT_2, S1 and S2 of RDFF_1). By Seevinck's
definition it equals the common offset in series with every gate of the loop
that flips the stored value, so it is the second source for the offset found
by the margin search. ``escrow butterfly CELL`` takes it on the extracted
netlist at tt with the cell in retention and VSSV at VDD, as in standby. The
pins are held at the levels in the following table. A data pin is at VDD,
because its VSSV-domain driver has both rails at VDD in standby.

========  =========================  ==============  ====
cell      at VDD                     at 0 V          open
========  =========================  ==============  ====
ISOLAT_2  VPWR, VPB, VSSV, FENCE, A  VGND, VNB       X
RDFF_1    VPWR, VPB, VSSV, RET, D    VGND, VNB, CLK  Q
========  =========================  ==============  ====

The devices gated by one storage node that drive the other, directly or
through one clocked series device, have their gates moved to a net of their
own, and the clocked inverter of each loop stays on in retention. One source
drives the moved gates of both nodes, so one sweep gives both curves. The
sweep is a ramp from 0 V to VDD in 1 ms, read at 360 points, rather than a DC
sweep. In the HSPICE mode that the kit's start-up settings select, and that
sign-off uses, ngspice solves every DC point afresh from its junction guesses,
and a DC sweep of 30 RDFF_1 copies had not finished after 10 minutes. A ramp
100 times slower moved no lobe of 30 ISOLAT_2 draws by more than 0.1 mV, and
a DC sweep of the nominal decks without the HSPICE mode gave lobes within
0.5 mV of the ramp.

Each curve is turned by 45 degrees in the plane of the two nodes, and the
side of the largest square in a lobe is the largest gap between the curves
along the diagonal divided by the square root of two. The lobes are split at
the point that leaves the larger smaller square. For a bistable pair that is
the metastable point, and a pair that has lost one of its states gets a
margin of zero or less for that lobe. A curve with fewer than 21 points, a
value that is not finite, an input that does not rise, an output that rises
by more than 0.1 mV or does not cross the middle of its range is refused, as
is a failed ngspice run.

The nominal run of ``escrow butterfly`` at tt gave the lobes in the following
table. X of ISOLAT_2 is the inverse of N1, and Q of RDFF_1 follows S1.

========  ==========  =====  =========  ============
cell      first node  level  lobe (mV)  stored value
========  ==========  =====  =========  ============
ISOLAT_2  N1          low    730.5      X = 1
ISOLAT_2  N1          high   739.5      X = 0
RDFF_1    S1          low    742.5      Q = 0
RDFF_1    S1          high   728.5      Q = 1
========  ==========  =====  =========  ============

The butterfly noise margin is the smaller lobe, 730.5 mV for ISOLAT_2 and
728.5 mV for RDFF_1. The retention margins of section 4.4 at tt are 732.4 mV
and 730.5 mV, so the two sources agree within 0.3% for both cells, against
the 10% that the method allows. Stored value by stored value, the retention
margin lies 0.7 to 2.0 mV above its lobe (N1 low 732.4 against 730.5 mV, N1
high 740.2 against 739.5 mV, S1 low 744.1 against 742.5 mV and S1 high 730.5
against 728.5 mV), within the 2 mV step of the bisection.

The kit's mismatch sections (tt_mm for tt) set MC_MM_SWITCH to 1, and every
instance of a device subcircuit then draws its own threshold shift with
agauss, divided by the square root of its area. The Monte Carlo therefore
places 30 copies of the opened cell in one deck, and one model load serves
every draw. A probe deck with two nfet_01v8 instances gave two different
thresholds, a second run with the same seed gave the same values, and
another seed gave others. The draws of a seed also depend on the HSPICE mode,
because ngspice then drops unused binning models before it draws. ``escrow
butterfly`` therefore writes the kit's start-up settings into its run folder,
and ``--seed N`` gives the draws of sign-off's sample N.

In sign-off the benches snm_isolat and snm_rdff run ``escrow butterfly CELL
--header $SIGNOFF_HEADER --netlist $SIGNOFF_NETLIST``, which takes the models,
the seed and the supply from sign-off's header. The rows isolat_snm_sigmas and
rdff_snm_sigmas hold the mean over sigma of the 30 draws to at least 6. Only a
row's samples turn on the mismatch models, and two samples are the fewest that
sign-off takes, so each cell costs two model loads of 30 draws each. A draw's
margin is its smaller lobe, and sigma is the sample standard deviation.

A draw whose smaller lobe is zero or less holds only one state. It fails the
run with an error that names the draw, and no figure is printed, because the
mean over sigma hides such a draw. Twenty-nine draws at 720 mV and one at
0 mV give a mean over sigma of 5.3, and among 100 draws the same dead draw
gives 9.9, which would pass. The least draw of each sample is printed as
``snm_least_mv``, and the rows isolat_snm_least and rdff_snm_least hold it to
the specification's margin floor of 100 mV in every sample. The run ``signoff
run signoff/escrow_latch.toml --only spec`` gave the following values.

========  ======  =====  =========  ==========  ==========  ==========
cell      sample  draws  mean (mV)  sigma (mV)  least (mV)  mean/sigma
========  ======  =====  =========  ==========  ==========  ==========
ISOLAT_2  1       30     722.0      17.8        683.5       40.47
ISOLAT_2  2       30     720.0      14.7        694.6       49.05
RDFF_1    1       30     712.9      28.5        630.4       24.98
RDFF_1    2       30     717.0      30.5        647.7       23.49
========  ======  =====  =========  ==========  ==========  ==========

The means lie 1.2% to 1.4% below the nominal margin of ISOLAT_2 and 1.6% to
2.1% below that of RDFF_1, because the smaller of two lobes that move apart
is smaller on average. The retention margin of section 4.4 at tt lies 1.4%
to 1.7% (ISOLAT_2) and 1.9% to 2.5% (RDFF_1) above these means, within the 10%
that the method allows. The margin is not restated in device sigma,
because a common offset is a different number of sigma for each device. The
kit's mismatch parameters give a threshold sigma of 32 mV for nfet_01v8 at W
0.65 um and L 0.15 um, and 14 mV for pfet_01v8_hvt at W 1.0 um.

5. PCells and views
===================

Each cell and each PCell is written twice: as GDS through gds21, which is the
sign-off layout, and as a Magic .mag written as text. The .mag writer derives
Magic types from the drawn layers with Manhattan region operations (for
example nmos is diff and poly and nsdm, ndiffc is licon and diff and nsdm).
The drawn nsdm, psdm, hvtp and npc go into MASKHINTS properties and the outline
into FIXED_BBOX, because Magic grows those layers again from the devices when
it writes GDS. Every contact is one cut per tile. The via1 and via2 tiles are
the cut grown by 0.055 and 0.04 um, the borders with which Magic regenerates
their cuts.

Magic (``scripts/magic/mag_to_gds.tcl``, the kit's magicrc) streams each .mag
to GDS, and ``scripts/klayout/xor.py`` XORs it against the gds21 GDS on every
layer and datatype that either file holds. A layer found in one file only
counts as a difference. The points are fixed lists in ``tests/cases/``. The run
of ``make xor`` gave the following counts.

=====================  ======  ===============  ===============
sweep                  points  layers compared  nonzero shapes
=====================  ======  ===============  ===============
cells                  7       100              0
mos_sweep              42      252              0
tap_guard_ring_sweep   15      67               0
via_stack_sweep        9       45               0
=====================  ======  ===============  ===============

The MOS sweep covers nfet_01v8, pfet_01v8 and pfet_01v8_hvt with 1, 2, 3 and 8
fingers, W of 0.42, 1.0 and 2.0 um, L of 0.15, 0.25 and 0.5 um, every contact
count from 1 to the most that fit, and dummy poly on and off. The ring sweep
holds p+ rings in the substrate and n+ rings in an n-well, from the 0.27 um
square opening that difftap.3 allows up to 3.0 by 1.5 um, and single taps with
1 to 4 contacts. The via sweep stacks li1 to met1, met2 and met3 with 1 by 1,
2 by 2 and 3 by 1 cut arrays.

The PCells refuse parameters outside the bounds in the following table and
name the rule ``pcell`` in the message. A sweep file with an unknown key or
kind, a repeated point, or a size that is negative or not finite is refused
whole, and its folder is written only when every point is drawn.

=======================  ======================
parameter                range
=======================  ======================
fingers                  1 to 64
W and L                  up to 100 um
guard ring opening       0.27 to 100 um a side
via stack cut array      1 to 32 each way
tap contacts             1 to 64
=======================  ======================

Magic 8.3.629 prints "Mask-hint property number of values is not divisible by
four" for every MASKHINTS property, the kit's own tapvpwrvgnd_1 included. The
hints are applied all the same, as the zero XOR of FILL_1 shows, where the
implants come from the hints alone.

5.1 Abstracts and pin access
----------------------------

Each LEF abstract holds the cell's pin shapes and all drawn metal that joins
a pin shape on its own layer, such as the drain column around Y of INV_4, the
source straps of FOOTER_8 into the VGND track and the straps of SCP_4 into
VPWR. All other li1 to met3 goes under OBS. Every statement ends in a
semicolon apart from the word before it, because OpenROAD rejects the
site's ``CLASS CORE;`` (LEFPARS-1) that lef21 writes and reads back.

``make pins`` runs ``scripts/openroad/pin_access.tcl`` in OpenROAD. It reads
the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), the site LEF and every
cell LEF in ``lef/``, and fails on any warning or error of the LEF reader. It
places all cells abutted in a one-row floorplan on ``escrow_latch_site``, first
all in R0 and then all in MX, gives each signal pin its own net, and runs
TritonRoute's pin access with met1 to met5 as routing layers. It fails on any
warning but DRT-0349, which reports the kit's LEF58_ENCLOSURE rules that
TritonRoute skips.

Of the access points that TritonRoute keeps, a point is counted as on track
when it lies on a met1 track of the row, when the pin's own li1 holds the whole
mcon of a li1 to met1 via of the kit centred there, and when that via's met1
pad keeps the met1 spacing to every met1 shape of the cell's VPWR, VSSV and
VGND pins in the LEF. Any of the kit's vias may be the one, because OpenROAD
does not give the vias that TritonRoute kept for a point to its Tcl or Python
interface. The run fails when a signal pin has no access point or no on-track
point in R0 or MX, and when a cell has no met1 shape of VPWR, VSSV or VGND.
The counts go to ``build/pins/access_points.txt``. The run of ``make pins`` on
this revision of the library gave the following access points per pin,
the same in R0 and MX.

========  =======  ======  ========
cell      pin      points  on track
========  =======  ======  ========
FOOTER_8  SLEEP_B  4       1
INV_4     A        3       1
INV_4     Y        10      10
ISOLAT_2  A        3       1
ISOLAT_2  FENCE    4       2
ISOLAT_2  X        3       3
RDFF_1    CLK      12      3
RDFF_1    D        12      3
RDFF_1    Q        6       5
RDFF_1    RET      4       3
SCP_4     PULSE_B  6       1
========  =======  ======  ========

The same run counts the free met1 tracks of each cell, the horizontal tracks on
which a minimum met1 wire across the whole cell keeps the met1 spacing to all
of the cell's met1 in the LEF, pins and obstructions alike. Tracks 0 and 15
lie under the rails and track 7 is the VGND track, so no cell has more than 13.
The counts are the same in R0 and MX and are listed in the following table.

========  ===========
cell      free tracks
========  ===========
FILL_1    13
FOOTER_8  7
INV_4     13
ISOLAT_2  7
RDFF_1    3
SCP_4     7
TAP       13
========  ===========

RDFF_1 keeps tracks 10, 11 and 13 free, against 10 and 11 before its pins and
lines above the p-row moved. Its remaining met1 carries what li1 cannot. The
VSSV straps at x = 2.99 and 4.83 um cross the C line on li1 below the n-row,
the VGND strap at x = 0.69 um leaves li1 beside RET's contact free, N1 crosses
the C spine in the gap above the VGND track, and C and CB above the p-row
cross each other and the VPWR ties.

Every signal pin states its antenna area in um2. An input carries
ANTENNAGATEAREA, the poly over diffusion of every gate on its net, and an
output carries ANTENNADIFFAREA, the source and drain diffusion on its net.
Supply pins carry neither. The LEF writer traces each net through the
flattened layout (poly, licon, li1, mcon, met1, via, met2, via2 and met3),
with the diffusion split by poly into sources and drains, so the areas follow
the drawn shapes rather than the schematic, whose wiring LVS compares with
them. An input that gates no device or an output that reaches no source or
drain stops the build. The areas that ``make cells`` wrote are listed in the
following table.

========  =======  =========  ===============  ====================
cell      pin      direction  gate area (um2)  diffusion area (um2)
========  =======  =========  ===============  ====================
FOOTER_8  SLEEP_B  input      3.348
INV_4     A        input      0.96
INV_4     Y        output                      0.992
ISOLAT_2  A        input      0.2475
ISOLAT_2  FENCE    input      0.495
ISOLAT_2  X        output                      0.5115
RDFF_1    CLK      input      0.159
RDFF_1    D        input      0.159
RDFF_1    RET      input      0.189
RDFF_1    Q        output                      0.4785
SCP_4     PULSE_B  input      1.08
========  =======  =========  ===============  ====================

The test ``antenna`` of the library crate compares INV_4 A, RDFF_1 D and RET
with the sums of W times L of their devices, and INV_4 Y and RDFF_1 Q with W
times the drawn drain length. OpenROAD reads the areas as written. In the
antenna report of ``make block`` (section 6.3), the mcon ratio of 0.18 on an
RDFF_1 CLK pin is the 0.0289 um2 cut over 0.159 um2, and the side-area limit
of 2791.4 on the nets that RDFF_1 Q drives is the technology LEF's table at
0.4785 um2 of diffusion.

6. Register file
================

regfile4 is the 4-word retention register file that proves the cells in a
placed and routed block. Words 0 and 1 are built with the cells drawn so far.
Four RDFF_1 capture D on the rising edge of CLK, and each bit of a word is
read out through an INV_4 on VSSV and an ISOLAT_2 that FENCE closes. Words 2
and 3 (RLAT4 and SRISO_2), the BUF_8 that buffers the captured data, and the
CONB and HOLDP of the status output keep their places in the block's
description and join the netlist when their cells are drawn.

6.1 Netlist and floorplan
-------------------------

``escrow block regfile4`` writes ``block/regfile4/regfile4.v`` and the
placement facts ``block/regfile4/regfile4_placement.tcl`` from the description
``block/regfile4/regfile4.toml``. Both are generated and committed, and
sign-off's rebuilt check compares them with the copies that ``make block``
writes under ``build/block/regfile4/``. The ports of the block are listed in
the following table.

=======  =========  ==============================================================
port     direction  function
=======  =========  ==============================================================
CLK      input      clock of the RDFF_1 capture stage
RET      input      retention of RDFF_1, launched from the falling edge of CLK
D[3:0]   input      data
FENCE    input      high, every ISOLAT_2 of words 0 and 1 holds its output
SLEEP_B  input      gate of every FOOTER_8, low in standby
PULSE_B  input      gate of every SCP_4, pulsed low to charge VSSV
Q0[3:0]  output     word 0, from ISOLAT_2 on VGND
Q1[3:0]  output     word 1, from ISOLAT_2 on VGND
VPWR     inout      supply
VSSV     inout      footer-switched ground of the VSSV domain
VGND     inout      ground
=======  =========  ==============================================================

The core is 4 rows of 120 sites of ``escrow_latch_site``, 55.20 by 21.76 um
with its origin at (4.60, 5.44) um, a whole number of sites in x and of rows
in y. The die is 64.40 by 32.64 um. Rows alternate R0 and MX from the bottom.
FOOTER_8 and SCP_4 are placed first as FIXED instances, one of each column in
every row.
The footer columns start at sites 19 and 79 and the SCP columns at sites 31
and 91, so both pitches are 60 sites (27.60 um). ``tapcell`` then places TAP
at a distance of 14 um. It drops a tap that would overlap a FIXED cell without
a message, so the footer column ends before site 30 and the SCP column starts
after it. The taps lie at sites 30, 60 and 90 of rows 0 and 3, site 60 of row
1, and sites 30 and 90 of row 2. Rows 0 and 1 share an n-well, as do rows 2
and 3, so every point of the core lies within 14.03 um in x of a tap in its
own well. No check of the project measures the latch-up distance.

The cell counts of the routed block are listed in the following table.

========  =====
cell      count
========  =====
RDFF_1    4
INV_4     8
ISOLAT_2  8
FOOTER_8  8
SCP_4     8
TAP       9
FILL_1    127
========  =====

6.2 Power grid
--------------

``set_voltage_domain`` names VPWR as power, VSSV as ground and VGND as the
secondary supply of one domain, and pdngen draws the grid of the following
table. Offsets are to the centre of each shape.

======  =========  =====================================================================
layer   nets       shapes
======  =========  =====================================================================
met1    VPWR VSSV  followpins 0.48 um on the row rails
met1    VGND       0.26 um stripes on the VGND track of every row, 2.55 um above the
                   bottom of an R0 row and mirrored in an MX row
met2    VGND       1.6 um straps on the footer columns, centred on the footer's via1
                   landing 2.53 um from the cell origin
met2    VPWR VSSV  1.6 um straps 0.5 um apart, straddling the SCP columns
met5    all three  1.6 um stripes 1.7 um apart across the core, holding the block pins
======  =========  =====================================================================

The grid connects met1 to met2 and met2 to met5. VGND has no met4 straps,
because pdngen put no via from a met4 strap onto a 0.26 um stripe and printed
no message. A VGND strap 0.16 um off the landing passed detailed routing and
failed Magic's DRC, so its offset is taken from FOOTER_8's LEF.
``check_power_grid`` passes for VPWR, VSSV and VGND, and the block check of
section 6.4 finds each supply one piece in the wiring alone.

6.3 Placement, routing and sign-off
-----------------------------------

Global and detailed placement run at a density of 0.75, and FILL_1 fills every
gap, because the VGND stripes end at the outer straps and cells beyond them
reach VGND only through the tracks of the cells they abut. There is no clock
tree. The clock has four RDFF_1 sinks and the library has no clock buffer yet,
so CLK is routed as a plain net and timed as an ideal clock. Signals route on
met1 to met4. Detailed routing (``-or_seed 1``, two threads) left no
violation. In the route step of ``make block``, ``check_antennas`` checked
29 nets and 52 gate pins against the technology LEF's ratios and found no
violation, and the highest ratio was 111.9 against 400, on the met2 side area
of D[3]. The step fails on a violation and on any input pin that the check's
report leaves out. KLayout streams the routed DEF with the cell GDS
(``scripts/klayout/def_to_gds.py``), taking each cell from its GDS and
checking that it holds the shapes of that GDS.

Every step of ``make block`` fails on a warning, error or critical message in
its output, and on any other line that says warning, error or critical,
unless the message's id is accepted for that step.
``scripts/openroad/block_step.tcl`` reads the step's whole log (``LOG``, the
file that the Makefile writes) after the step's last command and before the
step's database is renamed into place, so a message from any command, one on
stderr and one without an id are all screened. A step that fails leaves
neither its database nor the block's DEF, database, counts and parasitics.
The accepted messages are listed in the following table.

========  =====  ================================================================
id        step   reason
========  =====  ================================================================
DRT-0349  route  OpenDB keeps each of the two ENCLOSURE statements of mcon and
                 via to via4 in the technology LEF as an enclosure rule without
                 a cut class, which TritonRoute skips. The router takes its vias
                 from the same LEF's via definitions and rules, and the DRC of
                 sign-off's routed check covers the enclosures.
========  =====  ================================================================

In ``make block`` the route step accepted 10 DRT-0349 lines, two for each of
mcon, via, via2, via3 and via4, and no other step printed a warning. A real
fault is never accepted, for example a tap, pin or via that a tool could not
place or an unconnected net. ``tapcell`` drops a tap without a message
(section 6.1), so this screen cannot see a missing tap. The test
``tests/openroad/test_block_steps.sh`` runs copies of the steps on the
committed netlist with the results of the following table.

===================================================  ==============================
case                                                 result
===================================================  ==============================
committed floorplan                                  passes
core origin 0.23 um off the site grid                fails on IFP-0028
``Warning:`` line without an id on stdout            fails
``error:`` line without an id on stderr              fails
INFO line that says error                            passes
DRT-0349 in the floorplan step                       fails
two warnings                                         fails, naming the first
Tcl error in the step                                fails
``LOG`` unset, or naming another file                fails
route step of ``global_route`` and TritonRoute's     passes, 10 DRT-0349 accepted
DRC check on the placed copy
===================================================  ==============================

Every failing case also leaves no database, where the case's earlier run had
left one.

The routed block of ``make plots`` is shown below.

.. figure:: figures/regfile4.png
   :width: 100%

   regfile4 after detailed routing, drawn by ``scripts/klayout/plot_block.py``
   from ``build/block/regfile4/regfile4.gds`` with the kit's layer properties.

Sign-off's routed check on the stream of ``make block`` found no violation in
Magic's DRC or in KLayout's, and LVS matched 376 devices against the netlist.
The check leaves out timing, antennas and density.

OpenSTA (``make timing``, ``scripts/openroad/block_timing.tcl``) reads the
netlist, the committed Liberty of each corner, ``block/regfile4/regfile4.sdc``
and the parasitics that OpenROAD estimated from the global routes. The clock
period is 10 ns and the ideal clock has a transition of 0.1 ns. Inputs and
outputs carry 20% of the period as their largest delay, and RET is launched
from the falling edge of CLK as RDFF_1 requires.
FENCE, SLEEP_B and PULSE_B change only with CLK stopped and are held at their
active-mode values. The worst slacks of the two-core CI runs of section 7 are
listed in the following table.

======  =============  ===========  ============
corner  Liberty        setup (ns)   hold (ns)
======  =============  ===========  ============
tt      tt_025C_1v80   7.009        0.286
ss      ss_100C_1v60   6.437        0.158
======  =============  ===========  ============

``make timing`` fails at a corner on a negative setup or hold slack and on
every finding of OpenSTA's ``check_setup -verbose`` (a register or latch pin
without a clock, an endpoint without a constraint, a port without a delay, a
pin with two clocks, a combinational loop or a generated clock without a
source), unless ``signoff/pending`` lists it. A slack is listed by a row
``misses:case:timing:BLOCK:CORNER:CHECK``, with CHECK setup or hold, and the
items of a finding by ``misses:case:timing:BLOCK:FINDING:PIN``, with FINDING
the name of the ``check_setup`` option and PIN a glob. These rows are the
project's own cases under ``misses:case:*`` and must give a reason. A row in
another form, without a reason, with an unknown check or with a corner that
``make timing`` does not run stops the run, and so does a row under which
nothing fails. The supply ports VPWR, VSSV and VGND are inout ports of the
netlist that carry no signal, and they are left out of the port delay and
endpoint findings. The report ``build/block/regfile4/timing_CORNER.txt`` is
written only by a run that passes.

In ``make timing`` ``check_setup`` finds the items of the following table at
tt and at ss, each listed in ``signoff/pending`` with its reason.

=======================  ===================  ==================================================
finding                  pins                 reason
=======================  ===================  ==================================================
no_clock                 RDFF_1 RET (4)       RET enters the ``clocked_on`` of RDFF_1
                                              (CLK&!RET) but carries no clock, so the restore
                                              from its falling edge to Q is not timed
no_clock                 ISOLAT_2 FENCE (8)   the active-mode SDC holds FENCE at 0, so the
                                              latches stay transparent
unconstrained_endpoints  ISOLAT_2 A (8)       the setup and hold of A against the FENCE rise
                                              belong to the power-down order, which no SDC
                                              times yet
=======================  ===================  ==================================================

The rows are narrowed to these pins, so a latch enable of RLAT4 without a clock
will fail the run when the latch words join the block.

The test ``tests/openroad/test_block_timing.sh`` times one RDFF_1 driving one
INV_4 and compares the setup and hold slack with a hand calculation from the
Liberty tables (``tests/openroad/hand_slack.py``). They agree within 0.3 ps
against a tolerance of 5 ps, and the other edge of each check lies 78 ps
(setup) and 166 ps (hold) away. The same test runs the gate on copies of the
pair and of a latch case, one RDFF_1 driving one ISOLAT_2, with the results
of the following table.

==================================================  ======================================
case                                                result
==================================================  ======================================
setup or hold slack 5 ps below zero                 fails, naming the check
setup or hold slack 5 ps above zero                 passes
clock period of 2.5 ns                              fails on setup (-0.114 ns)
2.5 ns with a row for tt setup                      passes, MISS printed
2.5 ns with a row for ss setup only                 fails on tt setup
clock taken off the CLK port                        fails on no_clock capture/CLK
second clock on CLK                                 fails on multiple_clock capture/CLK
INV_4 with its output on its input                  fails on loops
D without an input delay                            fails on no_input_delay D
pending list without the RET row                    fails on no_clock capture/RET
row for a met check, or a pin without a finding     fails, the row lists nothing
row with an unknown check, an unrun corner, no      refused with the file and line
reason or two fields
pending list missing                                fails
latch with FENCE held at 0                          fails on no_clock isolate/FENCE
the same with rows for FENCE and A                  passes
latch with a clock on FENCE                         passes
==================================================  ======================================

6.4 Block check
---------------

The block check (``scripts/openroad/block_check.tcl``) runs in OpenROAD on
the block's own database, so the project keeps no DEF reader. ``make
defcheck`` reads ``build/block/regfile4/regfile4.odb``, which the write step
of ``make block`` leaves, together with the placement facts that ``escrow
block`` writes from the block's description (``regfile4_placement.tcl``:
rows, sites per row, the first site and pitch of each column, and the tap
sites). The diffusion of every cell, the licon of each tap in TAP and the pin
roles come from the drawn cells through ``escrow cellfacts``, which writes
``build/block/regfile4/cellfacts.tsv`` at every run. The check prints one line
a rule with its figures into ``build/block/regfile4/block_check.txt`` and
exits non-zero when any rule fails. The rules are listed in the following
table.

=======  ================  ==========================================================
rule     subject           passes when
=======  ================  ==========================================================
names    DEF               each pin, component, special net and net of a DEF is
                           given once
columns  FOOTER_8, SCP_4   every row holds one instance of every column, within one
                           site of its first site plus k pitches, in the row's
                           orientation, and no other instance of the cell
reach    PULSE_B, SLEEP_B  the pin is a primary INPUT whose net takes PULSE_B of every
                           SCP_4 (SLEEP_B of every FOOTER_8) and holds no cell output
                           and no other primary pin
supply   VPWR, VSSV, VGND  all the special wiring of the net is one connected piece,
                           every row has its rail (VPWR, VSSV across the row) or its
                           VGND track, and ``check_power_grid -net`` passes
holdp    HOLDP X           no HOLDP output shares a net with an isolator input
                           (ISOLAT_2 A, SRISO_2 A) or a VGND-domain output
                           (ISOLAT_2 X, RDFF_1 Q, SRISO_2 X, RLAT4 Q)
taps     each row, TAP     every tap stands at a tap site of the description, and
                           every diffusion lies less than 15 um from a tap licon in
                           its own well (LU.2, LU.3)
=======  ================  ==========================================================

An instance counts for the column of the nearest pitch in its row, and a
missing, shifted or extra power cell is named with its row and column.
Offsets are reported with their sign, and the worst is the first of the
largest. A cell pin is a driver when its LEF direction is anything but INPUT.

The supply rule takes every special-wiring entry of the net, each with its
wires and vias. Shapes on one layer join when they overlap or share an edge,
and the shapes of one via join each other. The rails and tracks are those
of FILL_1 carried to every row in the row's orientation. The rails must
cover the whole row, and the VGND track need only reach into it, because
the VGND stripes end at the outer straps. ``check_power_grid`` also counts
the cells' own rails, so it passes a VGND whose stripe has lost its vias
(case ``supply_two_pieces.def``), and the rule keeps both.

The taps rule measures, for every placed cell and each type of diffusion,
the distance from each tap licon of the same well to the farthest corner of
that diffusion, and takes the least of these. N-diffusion is measured from
the substrate-tap licons and p-diffusion from the well-tap licons. Two rows
share a well where their rails meet, so a p-diffusion in an R0 row takes the
taps of the MX row above it as well. The rule fails at 15 um, the kit's
latch-up distance. Magic checks LU.2 and LU.3 only under a chip-level marker,
so sign-off's routed check does not. The rule also fails when a tap is
missing from, or added to, the tap sites that ``escrow block`` computed.
tapcell places a tap every 14 um in the first and last rows, and every 28 um
in the rows between, starting 14 um in on even rows and 28 um in on odd rows,
each floored to a site. It drops a tap that would overlap a FIXED cell and
prints nothing, so ``escrow block`` refuses a power-cell column that covers a
tap site, naming the description and the rule taps. On the regfile4
floorplan this gives sites 30, 60 and 90 in rows 0 and 3, 60 in row 1 and 30
and 90 in row 2, as OpenROAD placed them for footer first sites 14 and 19.
With the footer columns at site 20 tapcell placed 3 taps instead of 9, and
the check fails that database with 3 of 9 taps and 18.1 um in row 0.

Each warning or error that OpenROAD prints while reading a LEF, a DEF or the
database ends the check without a verdict (exit 2), naming the file and the
rule. So do a missing file, an unparsed line of the cell facts and a
placement file with an unknown name or columns off their pitch. The DEF
reader merges a net, special net or pin given twice into one and says
nothing, so the names rule compares the entries it reports with what the
database holds.

The cases in ``tests/cases/def/`` are small hand-written blocks of three
rows of 80 sites with three footer and three pump columns at a pitch of 20
sites in every row, four taps a row and one HOLDP
(``block_placement.tcl``). HOLDP is not drawn yet, so its pins and
diffusion come from a hand-written LEF and table beside the cases. The cases
read the kit's technology LEF and the committed LEF views before the DEF.
``tests/openroad/test_block_check.sh``, which ``make test`` runs, checks
each case with the results of the following table.

=========================  ===============================================  =================================================
case                       change from ``block.def``                        result
=========================  ===============================================  =================================================
block.def                  none                                             every rule passes
column_one_site.def        footer column 1 one site right                   passes, +1.00 sites
column_straddles.def       footer column 1 one site right and one left      passes, +1.00 sites
column_two_sites.def       footer column 1 two sites right                  columns FOOTER_8 fails, +2.00
columns_worst_first.def    footer columns 1 and 2 off by 2 and 1 sites      fails at foot1, +2.00
columns_worst_last.def     footer columns 1 and 2 off by 1 and 2 sites      fails at foot2, +2.00
scp_two_sites.def          pump column 1 two sites left                     columns SCP_4 fails, -2.00
supply_two_pieces.def      VGND track of row 2 without its vias             supply VGND fails, 2 pieces
supply_tech_via.def        VSSV vias named M1M2_PR                          passes with the kit's via
pulse_from_gate.def        pump2 fed by an INV_4 output                     reach PULSE_B fails
pulse_beside_output.def    an INV_4 output on the PULSE_B net               reach PULSE_B fails
sleep_from_gate.def        foot5 fed by an INV_4 output                     reach SLEEP_B fails
holdp_on_isolator.def      HOLDP X on the ISOLAT_2 A net                    holdp fails
holdp_on_vgnd_output.def   HOLDP X on the ISOLAT_2 X net                    holdp fails
truncated.def              cut off inside SPECIALNETS                       refused, rule read
unknown_section.def        a STYLES section                                 refused, rule read
special_polygon.def        a POLYGON on VGND                                refused, rule read
footers_shifted.def        every FOOTER_8 three sites right                 columns FOOTER_8 fails, +3.00
footer_deleted.def         foot4 deleted                                    columns FOOTER_8 fails, row 1
footer_column_deleted.def  the last footer column deleted                   columns FOOTER_8 fails, 6 of 9
pulse_named_twice.def      a second net PULSE_B feeds pump2 from an INV_4   names and reach PULSE_B fail
vgnd_named_twice.def       a second VGND entry with a detached met2 stripe  names and supply VGND fail, 2 pieces in 2 entries
vpwr_rail_removed.def      VPWR followpin and via of row 2 removed          supply VPWR fails, 2 of 3 rows
taps_dropped.def           taps at sites 20 and 40 missing in every row     taps fails, 6 of 12 taps
taps_just_past.def         as taps_dropped, and tap4 missing                taps row 1 fails, 15.01 um
taps_just_under.def        as taps_just_past, footer column 1 one left      passes, 14.57 um
taps_worst_first.def       as taps_just_under, foot4 listed first           passes, 14.57 um at foot4
taps_worst_last.def        as taps_just_under, foot4 listed last            passes, 14.57 um at foot4
garbled.def                a component without its cell                     refused, rule read
=========================  ===============================================  =================================================

The two cases either side of the latch-up distance use a description with
the five remaining taps (``taps_sparse_placement.tcl``), so that only the
distance decides. In ``taps_just_past.def`` the far n-diffusion corner of
foot4 lies at (14.635, 8.530) um and the nearest substrate-tap licon in its
well, in tap8 of row 2, at (0.230, 12.735) um, which gives 15.006 um by hand
against the check's 15.01 um. The script also refuses a missing DEF,
placement or cell facts file, a garbled cell facts line, an unknown
placement name and columns off their pitch, and runs ``escrow block`` with
the footer column one site clear of the tap at site 30 (placed) and on it
(refused). On the routed register file of ``make check`` every rule passes
with the figures of the following table.

========  ========  ================================================================
rule      subject   figures
========  ========  ================================================================
columns   FOOTER_8  8 of 8 in 2 columns by 4 rows from site 19 at 60 sites, worst
                    offset 0.00 sites
columns   SCP_4     8 of 8 in 2 columns by 4 rows from site 31 at 60 sites, worst
                    offset 0.00 sites
reach     PULSE_B   the primary input reaches 8 of 8 SCP_4 and no cell output
reach     SLEEP_B   the primary input reaches 8 of 8 FOOTER_8 and no cell output
supply    VPWR      1 piece of 7 wires and 10 vias in 1 entry, rail on 4 of 4 rows
supply    VSSV      1 piece of 8 wires and 12 vias in 1 entry, rail on 4 of 4 rows
supply    VGND      1 piece of 9 wires and 14 vias in 1 entry, track on 4 of 4 rows
holdp     HOLDP X   no HOLDP in the block yet
taps      row 0     worst 11.71 um at read_0_3 n-diffusion
taps      row 1     worst 14.00 um at read_1_3 n-diffusion
taps      row 2     worst 12.39 um at capture_1 p-diffusion
taps      row 3     worst 9.42 um at capture_0 p-diffusion
taps      TAP       9 of 9 at the description's sites
========  ========  ================================================================

``check_power_grid`` passes for each supply. The figures come from ``make
defcheck`` in the two-core CI runs of section 7. The worst cell of row 1 lies
1.0 um inside the latch-up distance.



7. Budgets
==========

CI must end within 60 minutes on a two-core machine. The whole of ``.ci/run``
on a fresh clone, with the crates fetched and the packages installed, took
703 s and 791 s in two runs on two cores (``taskset -c 0,1``) of an otherwise
idle machine, on the regenerated Liberty and on the final revision of the
antenna check, the block check, the warning and timing gates and the
report_power test. The characterisation times come from the first run, where
one ngspice process a corner runs the cells in turn on one core each, and are
listed in the following table.

========  ========  ========
cell      tt (s)    ss (s)
========  ========  ========
ISOLAT_2  47        46
RDFF_1    169       154
INV_4     8         7
FOOTER_8  6         7
SCP_4     6         6
========  ========  ========

The sign-off run of the same CI run took its checks in the times of the
following table. The checks run side by side, so the times overlap. The spec
check holds the margin searches with their offset ramp and edge search, and
the four Monte Carlo rows.

=========  ========
check      time (s)
=========  ========
drc        16
abutment   16
lvs        7
routed     18
arcs       52
logic      55
spec       109
faults     40
=========  ========

The faults check applies ``tests/faults/rdff_slave_on_vssv.patch`` to a copy,
rebuilds the cells and runs rdff_retained at the five corners. The earlier
steps were timed once on two cores before RDFF_1 was added, with the results
in the following table.

==============================================  =============
step                                            two cores (s)
==============================================  =============
``cargo build --release`` (crates cached)       103
``cargo test --release`` and the script tests   9
``make xor`` (cells and three sweeps)           5
``escrow handcheck``                            7
``make pins``                                   2
==============================================  =============

The script tests of the block steps' message screen
(``tests/openroad/test_block_steps.sh``) and of the timing gate
(``tests/openroad/test_block_timing.sh``) came later. In three runs on two
cores (``taskset -c 0,1``) of a shared machine they took 4.5 to 5.6 s and 7.2
to 8.6 s.

The report_power test ``tests/openroad/test_power.sh`` (``make power``) took
31 s on two cores (``taskset -c 0,1``, one run on a shared machine), most of
it in the two transients.

The register-file steps were timed on two cores (``taskset -c 0,1``), as the
median of three runs after one warm-up run, with the results in
the following table. The route step holds global routing, the parasitic
estimate and detailed routing, and the probe of the plan took about 4 s for
OpenROAD on a block of this size.

==============================================  =============
step                                            two cores (s)
==============================================  =============
``make block`` (cells up to date)               14.2
each of floorplan, power, place and write       0.3
route                                           12.4
``def_to_gds.py``                               0.3
``make defcheck`` (block check)                 0.65
OpenSTA slack at one corner                     0.1
``plot_block.py``                               0.6
sign-off's routed check (one run)               10.1
==============================================  =============

The block check (``escrow cellfacts`` and the OpenROAD run) was timed with
``taskset -c 0,1`` as the median of three runs after one warm-up run. The 35
checks of ``tests/openroad/test_block_check.sh`` took 18 s on two cores in one
run, which adds to the script tests above.

The butterfly Monte Carlo was timed on two cores with ``signoff sim
signoff/escrow_latch.toml snm_isolat --samples 2`` and the same for
snm_rdff. It took 6.3 s and 15.3 s, two model loads of 30 draws for each
cell. ``escrow butterfly`` for both cells side by side, each with its
nominal run, took 28 s on two cores.

The margin benches were timed in the run ``signoff run
signoff/escrow_latch.toml --only spec`` on two cores (``taskset``), after the
offset ramp and the edge search were added to them. One search of 26
transients took 4.2 to 6.8 s for ISOLAT_2 and 7.5 to 8.3 s for RDFF_1,
against 3.5 to 6.5 s for the 13 transients of the search before, and the
whole spec check took 103 s against 80 s.

8. Open items
=============

``signoff/pending`` lists every check, specification row, cell, study and
release item that is not yet met, each with its reason, and ``make check``
prints it. In the sign-off run of ``make check`` the routed check passes on
regfile4 (section 6.3), and the specification rows of the cells and the block
benches that are not built yet stay open, so the verdict is SIGNOFF OPEN.

RDFF_1 is about 1.6 times as slow as sky130_fd_sc_hd__dfxtp_1 at tt
(section 4.3). The schematic alone is as fast as the kit's cell, so most of
the difference lies in the layout's wiring and junctions. Its sizes
were set for the function and the Q drive of 1 and have not yet been tuned
for delay.

The row footer_burst_peak gates and stays open under its own key. A cycle's
charge at the 1% average drop arriving in 0.3 ns lifts VSSV over one FOOTER_8
by 35% (ss) to 44% (tt) of VDD, above the 20% of the sriso_bounce row, until
the footer sizing study replaces the synthetic burst with the block's
measured bounce.

The timing gate of ``make timing`` finds the FENCE pins of ISOLAT_2 and the
RET pins of RDFF_1 without a clock, and the A pins of ISOLAT_2 unconstrained,
because these pins change only in the power-down and power-up orders, which
the active-mode SDC does not time. They stand in ``signoff/pending`` under
``misses:case:timing:regfile4`` until an SDC of the power-down order exists.

RDFF_1 leaves 3 of its 16 horizontal met1 tracks free to the router, against
7 in ISOLAT_2 and 13 in INV_4 (section 5.1). Its internal met1 cannot move to
li1 in the present one-tier layout, so more free tracks wait for the two-tier
RDFF_1 of the plan.
