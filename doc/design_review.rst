Design review
=============

The findings R1 to R9 on the plan of the transmitter and its delay-locked loop ("pyrite-sizer
architecture") stand in "Design review of the plan". The plan was changed for every finding,
and no limit of the specification was eased. The
first table gives each finding with the fix we adopted and the test or run that covers it. The
second table does the same for the findings R10 to R17 on the hand-sized design. The
third table holds four cases that were found later by reading the plan and the specification.
None of them was simulated when it was found, and each row says what we did about it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 11 27 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The eight taps S1 to S8 bound only seven windows, which leave a net area. Taking CLK as
       the ninth edge stretches the first window to about 450 ps at ff and 1.3 V because of its
       1 ns ramp, and the GPS band then reaches -74.4 dBm/MHz against the limit of -75.
     - blocks psd_gps
     - An unstarved input buffer (uwb_inbuf) makes S0 with the edge rate of the taps, so nine
       edges S0 to S8 bound eight windows. The loop's replica is timed from its own S0 to S8
       (see case 3 below).
     - uwb_inbuf makes S0 in uwb_vcdl, so the line has nine edges, and bench vcdl measures it
       from S0 to S8. The spectrum code fails a pulse with fewer than eight sub-pulses
       (tests/test_spectrum.py), and the pulse bench held psd_gps at every corner on the
       transmitter's schematic (runs/tx_schematic.md). On the extracted transmitter the bench
       stops at the corners where the line is too fast to trim to 3.6 GHz (runs/tx.md,
       uwb_tx:spec:psd_gps in signoff/pending).
   * - R2
     - At tt or ff_1v30_m40 with FREF = 0.9 GHz and a line delay of 480 to 600 ps at reset,
       the detector pairs each replica edge with the FREF edge that launched it for about half
       of all release phases. It reads a lead of the whole line delay and pumps VCTRL into the
       rail.
     - blocks every loop row
     - RESETN holds the detector in reset, and the first FREF edge after release is masked.
       Case 4 below widens the mask.
     - Not built yet: the lock bench, released at two phases for each FREF at every corner.
       Listed in signoff/pending as dll:spec:locked.
   * - R3
     - At ss_1v10_m40 an NMOS with its gate at VCTRL = 0.2, 0.29 and 0.38 V carries 0.007,
       0.19 and 5.4 nA/um. The first sweep steps then move fc by less than 6 MHz, under one
       15 MHz FFT bin, and tuning_monotonic reads 0.
     - blocks tuning_monotonic
     - Both starvers are fed from a control cell that conducts from VCTRL = 0.2 V at every
       corner. A PMOS branch with its gate at VSS gives a constant current, a PMOS at VCTRL
       takes from it and an NMOS at VCTRL adds to it. The sum flows in the diode MREFP, which
       sets VBP, and MCPY copies it into the diode MREFN, which sets VBN. The search asks for at
       least 50 MHz of fc rise per sweep step, and the spectrum code interpolates the -10 dB
       edges between bins.
     - The control cell is built as uwb_ctrl. Bench vcdl reports falling_steps, which is 1
       when the falling-edge t_stage falls at every step of the nine-point VCTRL sweep, at
       every corner (runs/vcdl.md). tests/test_spectrum.py moves f0 by 3 MHz, under one bin,
       and fc follows by 2.99 MHz. The sweep bench reports monotonic on the schematic, but it
       stops at ff_1v30_m40, where the top of the range loses a window (runs/tx_schematic.md,
       uwb_tx:spec:tuning_monotonic/schematic in signoff/pending).
   * - R4
     - A swing of 400 mV at tt falls to 203 to 250 mV at ss_1v10_80, where the DC ratio is 0.62
       and the edges and 2 ohm of wiring take more. The weakest corner for swing is ss hot, not
       ss cold.
     - blocks vpp
     - The swing target is 280 mV at ss_1v10_80 at the 4.2 GHz trim on the extracted netlist,
       which is about 510 mV at tt.
     - The pulse bench held vpp at every corner on the transmitter's schematic, and the least
       swing lay at ss_1v10_80 as found (runs/tx_schematic.md). On the extracted transmitter the
       swing misses at the ss corners (runs/tx.md, uwb_tx:spec:vpp in signoff/pending); "The
       transmitter's layout" below says where the wiring takes it.
   * - R5
     - Reaching 116 ps at ss_1v10_m40 takes about 310 uA of stage current at the tt 4.2 GHz
       trim. A mirror ratio of 10 then puts 31 uA (37 pJ per period) in the reference branch,
       and the total comes near 49 pJ against the limit of 30 pJ.
     - blocks energy
     - The reference branch is held to 12 uA with a mirror ratio of 20 or more, and the bias
       current is a term of the search objective. Gating the bias with CLK is the fallback.
     - Bench vcdl prints i_bias_ua, the static supply current of uwb_vcdl at
       VCTRL = VDD - 0.2 V, which is the control cell's current (15.5 uA at tt, runs/vcdl.md).
       tests/test_bias.py holds the reference branch (9.9 uA at tt) to 12 uA and compares the
       branch currents with a hand calculation from the mirror ratios: the copy MCPY follows its
       ratio within 5 %, and the supply current equals the sum of the branches within 2 %. The
       starvers carry only about 0.72 (PMOS) and 0.78 (NMOS) of their drawn ratio, because the
       reference diodes have 0.15 um fingers; those two cases are listed misses. The pulse bench measures energy at tt on the
       schematic (runs/tx_schematic.md), and tests/test_tx_bench.py holds the energy integral
       against a constant current and a capacitor charged once.
   * - R6
     - A whole 1 us period at a step limit of 2 to 5 ps takes 11 to 27 minutes on one core.
       With 8-step trims and the faults, CI would need 5.7 to 13 hours on 2 cores.
     - breaks the flow
     - The whole period runs at a 1 ns step limit (energy within 0.2 %), trims are found by
       interpolation with one confirming run, and loop runs last 250 ns at a 10 ps limit. The
       budget of about 105 core-minutes is in "pyrite-sizer architecture", section Build and
       CI.
     - The CI time is noted at every landing. tests/test_tx_bench.py holds a 1 ns step-limit
       energy run against a 2 ps one over a 60 ns period with both clock edges. The 0.2 % held
       only with reltol = 1e-4 and trtol = 1 (at the default tolerances the error was 0.6 to
       7 % over a whole period), so the energy runs set them.
   * - R7
     - The -10 dB midpoint of a tapered eight-window pulse lies 2.1 % below 1 / (2 t_stage).
       At FREF = 0.9 GHz the loop then needs a stage delay that the margin of fc_low may not
       leave, and vctrl_headroom goes negative.
     - can block vctrl_headroom and fc_prediction
     - The model computes fc from the spectrum of its predicted pulse. The stage is sized for
       139 ps at VCTRL = 0.2 V and 116.5 ps at VDD - 0.2 V, and the loop benches run at FREF =
       0.9 and 1.08 GHz.
     - Bench vcdl measures the two stage targets as the stretch rows t_stage_low and
       t_stage_high of the transmitter's signoff configuration. The sweep bench computes the
       model's fc from the spectrum of the model's pulse with the same spectrum code
       (fc_model_error_pct, runs/tx_schematic.md). The loop's row waits for the loop
       (dll:spec:fc_prediction).
   * - R8
     - Deleting the last stage's PMOS starver loses one window and moves fc by about 1 %,
       which still passes fc_low and tuning_monotonic. Deleting another leaves a window on for
       500 ns.
     - breaks the fault gate
     - The patch names one device, and its entry names the row that this device breaks, found
       by simulation. The benches count the sub-pulses as the figure sub_pulses, and measure a
       pulse that lost a window. A fault that survives is listed as a miss, and the design is
       not weakened to catch it.
     - tests/faults/dropped_starver.patch drops the fourth stage's PMOS starver. With the patch,
       `signoff sim signoff/uwb_tx.toml sweep --corner tt_1v20_27 --schematic` stopped at
       VCTRL = 0.2 V, where 17.5 % of the pulse's energy lay in the spectrum window's taper.
       A pulse that the window cuts still stops the bench, so no tuning row got a value and the
       fault could not be caught. Its patch is kept, without a [[fault]] entry, and
       pyrite:fault:dropped_starver in signoff/pending says why.
   * - R9
     - The replica switches at about 1 GHz and draws about 6 pJ per reference period. That is
       about 6 nJ per 1 us pulse period, 200 times the transmitter's budget.
     - wastes budget
     - The loop runs at start-up and after hops, and the later digital trim stores the locked
       value. Its power and droop are reported in its datasheet and gate no row. Holding VCTRL
       needs a hold input (case 1 below).
     - Not built yet: the loop and its datasheet figures.

Findings on the hand-sized design and the changed plan
------------------------------------------------------

The findings R10 to R17 stand in "Design review of the plan", sections "Review of the first
hand-sized design" and "Review of the changed plan". R10 to R12 changed the line's bias and
supply, R13, R14 and R17 bear on the loop, and R15 and R16 on the energy figure and budget.

.. list-table::
   :header-rows: 1
   :widths: 5 30 11 27 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10
     - Each falling edge kicks the undecoupled VBP, so at tt and the 3.6 GHz trim the line
       clocked at 0.9 GHz ran 8 % slower by its 12th edge than on its first.
     - breaks the loop's replica premise
     - MOS capacitors inside uwb_vcdl's guard ring decouple VBN to VSS (MCN, 160 um by 2 um)
       and VBP to VDDL (MCP, 160 um by 2 um), and a third decouples VDDL to VSS (MCL, 400 um
       by 2 um). With the bias held, the control cell was resized (R11), because the kicks had
       sped up the slow end of the old one.
     - Bench vcdl clocks the extracted line with 12 falling edges at 0.9 GHz at the VCTRL of
       the schematic transmitter's 3.6 GHz trim, which it finds with the pulse bench's scan and
       one secant step, and prints the change of t_stage from the 1st to the 12th edge. The
       trim is taken on the transmitter because the extracted line runs faster than the
       schematic one (see "The line's t_stage and the pulse's fc" below). The row
       t_stage_drift holds the change to 1 % at every corner at that VCTRL (runs/vcdl.md). At the
       line's own stage delay for FREF = 0.9 GHz (VCTRL = 0.2 V at ff_1v30_80) the clocked line
       fails, passing 1 of 12 edges in the bench's clocked deck on the extracted line.
   * - R11
     - One sigma of VT on the control cell's 0.15 um mirror devices moves t_stage by 6 %, and
       two lines with their own control cells differ by about 9 % in fc.
     - blocks the loop's fc and the fc sigma row
     - A control cell of long devices (see "The control cell" below): the reference MREFP
       (4 um by 2 um), the copy MCPY (2 um by 2 um) and MREFN (1 um by 6 um), with no finger
       under 1 um. uwb_tx brings out VBN and VBP, so the loop's replica takes its bias from
       the transmitter's control cell and its mismatch is common.
     - The spectrum bench's 30 mismatch samples at tt give the fc sigma (stretch row
       fc_sigma, runs/tx_schematic.md, with the figure before the change).
   * - R12
     - At tt with 1 nH and 0.1 ohm in shared supplies, the bridge's charge moves fc by 3.2 %,
       which the replica cannot see.
     - uses 40 % of the band's margin
     - The line, its input buffer and the control cell run from their own pin VDDL, decoupled
       by MCL. uwb_tx decouples VDD to VSS with MCDD (3800 um by 2 um, about 96 pF) in series
       with MRDD, an NMOS of 125 um held on by VDD, about 5 ohm, which damps the ring of the
       capacitor with the bond wires (see "The supply capacitor" below). The transmitter benches
       feed VDD and VDDL each through 1 nH and 0.1 ohm and return VSS the same way.
     - The pulse, spectrum and sweep benches run with the bond-wire models (the deck test in
       tests/test_tx_bench.py checks their elements), and the row tuning_monotonic holds on the
       schematic at every corner with them.
   * - R13
     - The replica clocked at 0.9 GHz runs 1.7 % slower than the one-shot line, so a 2 %
       bench rule cannot hold.
     - leaves every loop row unmeasured
     - The lock deck reports line_match_pct and fc_lock_error_pct as figures with rows of our
       own.
     - Not built yet: the loop (dll:spec:locked in signoff/pending).
   * - R14
     - With the detector's release keyed to FREF and its reference at S0, the first edge after
       release at ff_1v30_m40 and 1.08 GHz is S0, which drives VCTRL to the rail.
     - blocks every loop row where it occurs
     - A flop clocked by the replica's falling S0 enables the detector after RESETN, and a
       frequency hop goes through RESETN.
     - Not built yet: the loop and its lock bench.
   * - R15
     - VDD x Q(VDD) alone misses the VDDL pin, and with 1 nH and on-chip decoupling the
       pulse's charge reaches the pins as a ring of about 20 ns.
     - can pass or fail the energy row falsely
     - energy_pj is VDD x Q(VDD) + VDDL x Q(VDDL), both charges at the bench's sources
       outside the bond wires, over the whole 1 us period.
     - tests/test_tx_bench.py holds the sum against two hand calculations in ngspice, two
       constant currents on 1.2 V and 1.1 V supplies (1475 pJ) and two capacitors charged
       once (3.86 pJ), and checks that the energy runs write both supplies.
   * - R16
     - The measured split of the energy (17.3 pJ of switching) did not fit the budget, and at
       12 uA of control-cell current the total is about 31.8 pJ.
     - blocks energy
     - The control cell draws 3.85 uA at the tt 4.2 GHz trim (VCTRL = 0.404 V), under the cap
       of 6 uA. The energy per period at tt came to 26.3 pJ, of which some 9 pJ are static:
       3.5 uA from VDD, nearly all of it the gate leakage of MCDD, and 4.2 uA from VDDL.
     - tests/test_bias.py holds the control cell's four branches to 6 uA at that VCTRL in a
       direct .op; the pulse bench measures the energy at tt (runs/tx_schematic.md).
   * - R17
     - A 250 ns lock run with the bridge took 378 s at tt, so 28 runs would break CI.
     - CI past 60 minutes on 2 cores
     - The lock deck leaves out the tap drivers and the bridge, and the locked pulse runs as
       its own short deck.
     - Not built yet: the loop. The CI time is stated at every landing.

The control cell
----------------

The falling clock edge makes the pulse, and a falling tap edge travels through the PMOS half of
each stage, so fc follows VBP. The control cell turns VCTRL into the current of MREFP, a long
PMOS diode, whose gate is VBP. Two NMOS sinks pull that current: MNT, with VCTRL on its gate,
carries the top of the range, and MNB, whose gate is VCTRL lifted by the PMOS source follower
MLS on its load MLB, conducts from VCTRL = 0.2 V at every corner and gives the bottom of the range
its slope. MPI, a long PMOS with VCTRL on its gate, hands current back to VBP where VDDL - VCTRL
is large. MCPY copies the reference into MREFN, which sets VBN. The long devices are chains of
1 um wide segments in series ([chain] in designs/uwb_tx.toml), which the layout draws as one
island with bare diffusion between the segments. The starvers are 0.3 um long, so that they
follow the long reference devices at every corner, and a dummy inverter loads S8 as a stage
input does, so that the last window is as long as the others.

MLS sits in the row's n-well with its body on VDDL, so it needs no well of its own. Its body
effect lifts the level shift, which its width takes back: at 8 um by 1 um, VBP at VCTRL =
0.2 V lies within 7 mV of a 1 um wide follower with its body at its source at tt, ss_1v10_80
and ff_1v30_m40, in DC sweeps of the cell alone. The model's control cell (pyrite_sizer/model.py)
takes a chain as one device of the summed length, and past the tables' 10 um it scales the
current as 1/L. Against those DC sweeps it gave VBP within 5 mV at tt, ff_1v30_m40 and
ss_1v10_80 over VCTRL = 0.2 to 0.95 V.

We chose this cell over a source-degenerated converter with a kit poly resistor. A
degenerated converter's top current rises with VDD - 0.2 V and falls with the resistor's wcs
corner at ss, while the slow cold corner needs several times the current of the fast hot one at
the top of the range, so the resistor would correct the wrong spread. At the currents that our
budget allows, a linear converter needs 160 to 320 kohm, some 600 to 1200 squares of rppd. These
resistances are estimates by hand; only a level-shifted variant with an rppd source resistor was
simulated in a scratch deck, and its current stopped rising above VCTRL = 0.7 V because the
follower reached VDD.

The range with the bond-wire supply model, from the schematic sweep of the signoff run in
runs/tx_schematic.md: fc at VCTRL = 0.2 V is at most 3.30 GHz (ff_1v30_m40) against the 3.5 GHz
of our row fc_low_margin, fc at VDD - 0.2 V is at least 4.83 GHz (ss_1v10_80) against 4.3 GHz,
every sweep point has eight sub-pulses, and fc rises at every step at every corner.

The supply capacitor
--------------------

With the bond-wire model, and before MCDD was damped to 5 ohm, fc fell by 130 to 340 MHz at one
step of the upper sweep at tt, sf, fs and ss_1v10_m40. The pulse's peak still rose at every step.
The pulse is short and weak there (0.06 to 0.09 pJ in the port at tt, against 0.3 pJ at 5.3 GHz),
and the ring of VDD and VSS on the bond wires modulates its sub-pulses, which puts side bands
within 10 dB of the peak and moves the lower -10 dB edge. At the sixth point at tt, with a 10 pF capacitor and 25 ohm, the lower
edge lay at 3.72 GHz with the bond wires and at 5.32 GHz with ideal supplies, so fc, the middle
of the two edges, fell. The bridge's current through the 50 ohm port, about 10 mA for some
0.6 ns, needs a capacitor that holds the supply at gigahertz, so the capacitor must be large and
its damping close to the square root of L / C of the two bond wires and the capacitor
(4.6 ohm for 2 nH and 96 pF). `python3 perf/supply_study.py base,ideal,nocap,c10r25,c40r6,c192r3
--jobs 6` reruns the top sweep points of a finished schematic sweep (`signoff sim
signoff/uwb_tx.toml sweep --schematic`) with other capacitors in place of MCDD and MRDD. It gave fc
in GHz at the sweep points named:

.. list-table::
   :header-rows: 1

   * - VDD capacitor
     - tt, points 5, 6, 7
     - ss_1v10_m40, points 7, 8, 9
     - rises at each step
   * - 96 pF with 5 ohm (MCDD and MRDD as drawn)
     - 5.854, 6.438, 6.818
     - 4.750, 4.921, 5.028
     - yes
   * - ideal supplies, no bond wires
     - 6.082, 6.778, 7.267
     - 4.942, 5.158, 5.304
     - yes
   * - none
     - 6.341, 6.185, 6.671
     - 5.130, 5.311, 4.864
     - no
   * - 10 pF with 25 ohm
     - 6.166, 6.039, 6.437
     - 5.005, 4.662, 4.789
     - no
   * - 40 pF with 6 ohm
     - 5.865, 6.401, 6.344
     - 4.762, 4.566, 4.684
     - no
   * - 192 pF with 3 ohm
     - 5.879, 6.501, 6.926
     - 4.762, 4.950, 5.074
     - yes

A 96 pF capacitor with 5 ohm is the smallest of these that rose at each of these steps, and the
whole sweep then rose at every corner. It costs 7600 um2 of gate, and its gate leakage of
3.4 uA at tt adds about 4 pJ to the energy per period (R16). A MIM capacitor would have no such
leakage and is left to the search. An earlier version of this section gave the drawn capacitor as
48 pF, and the 7600 um by 2 um variant as 96 pF, from a gate area taken without its 2 um length; an
AC run of MCDD alone at VGS = 1.2 V at tt gives 95.7 pF, so the capacitances above are twice those
first stated, and the variants' labels in perf/supply_study.py follow them.

The line's t_stage and the pulse's fc
-------------------------------------

The plan takes fc as 0.98 / (2 t_stage), the relation on which the loop's FREF of 0.9 GHz for
3.6 GHz rests. On the schematic it holds. In one run of the schematic transmitter at tt at
VCTRL = 0.368 V (the deck of the pulse bench with the taps and the tap drivers' outputs saved, at a
2 ps step limit), the taps S0 to S8 fell 126.0 ps apart on average and the port's fc came out at
3.884 GHz, where the relation gives 3.889 GHz. The schematic line alone on its tap loads (the deck of
bench vcdl) ran at 124.2 ps there.

Bench vcdl, however, runs the extracted line, and that line is faster than the schematic's at the
same VCTRL: 155.8 against 200.6 ps at 0.2 V and 110.8 against 134.5 ps at 0.336 V at tt (one-shot
runs of the deck of bench vcdl on each netlist, the extracted one from `signoff sim
signoff/uwb_tx.toml vcdl --corner tt_1v20_27`). The kit's model gives a schematic device
(pre_layout = 1) a longer gate overlap and charge length than an extracted one (pre_layout = 0),
for the NMOS an overlap of 29.4 against 20.4 nm, to stand for the wiring that an extraction adds
itself. The schematic line with pre_layout = 0 on every device ran at 124.3 ps at 0.2 V, 86.3 ps at
0.336 V and 44.0 ps at 1.0 V, so on this line the extracted wiring gives back only part of what the
smaller overlaps take away. This is why the line's t_stage at the schematic transmitter's 3.6 GHz
trims was 101.8 to 121.3 ps on the extracted line (runs/vcdl.md) against the 136.1 ps of the
relation; an earlier version of this section put it down to the tap drivers' two paths, which the
run above rules out. A line clocked at 0.9 GHz at the VCTRL where its own t_stage is 136.1 ps ran at
the bottom of its range at ff_1v30_80 and passed only 1 of 12 edges there, and ff_1v30_m40 and
fs_1v20_27 could not reach 136.1 ps at all (`signoff sim signoff/uwb_tx.toml vcdl` before the
bench took the trim from the transmitter). Bench vcdl therefore finds the trim on the schematic
transmitter. Once the transmitter is extracted as a whole, its line and its replica in the loop
both run with the same devices, and the relation can be checked there again.

The pulse in the model
----------------------

The sizing model takes fc, the PSD figures, vpp and the sub-pulse count from a pulse of its own,
through the benches' spectrum code, so that the search and the sweep bench's row fc_prediction
judge the same figure as the benches. The line model gives t_stage. Each tap driver turns its tap
into a falling T and a rising C, with a delay and a ramp from a chain of inverters whose node
capacitances and currents come from the tables (a drain's gate-drain capacitance counts twice).
Window k conducts through a PMOS stack gated by T(k-1) and C(k) and an NMOS stack gated by C(k-1)
and T(k), each taken as one device of twice the length with the weaker gate, into the port load
of the benches (50 ohm, 150 fF a leg, the diode devices and the stacks' drains).

Two effects of the supply mattered at the top of the control range, where the windows are short.
The benches feed VDD and VSS through 1 nH and 0.1 ohm each, and in a run of the schematic
transmitter at ff_1v30_m40 at VCTRL = 1.1 V the on-chip supply sagged from 1.3 V to 1.219 V while
the bridge switched (the deck of the pulse bench with v(VDD) and v(VSS) saved). The tap drivers
slow down as the supply sags, so the early windows stretch (the port's peaks came 48 ps apart at
first and 40 ps at the end, on taps 42.3 ps apart) and the later ones shrink, and fc came out at
10.35 GHz where 0.98 / (2 t_stage) gives 11.6 GHz. The model therefore feeds the bridge and its
drivers through the same bond wires, MCDD's capacitance in inversion and MRDD's resistance, and
lets each driver's delay stretch as I(V) / V of its final NMOS falls. The line has its own VDDL
but shares the on-chip VSS, which the VSS bond wire lifts by some 40 mV during the pulse, so the
later taps of the transmitter ran 3.5 % further apart than those of the line alone (126.0 against
124.2 ps at tt at VCTRL = 0.368 V). The model slows its taps by the line's own sensitivity to its
supply, which it takes from a second line prediction 50 mV lower.

With both, the model's fc lies within 8.8 % of the sweep bench's at all 63 points of the
schematic sweep (runs/model.md). Without them it missed by up to 16.4 % at the top of the range
at ff_1v30_m40, although its t_stage there lay within 3 % of the line's.

The sizing search
-----------------

`pyrite size` runs an optuna study (TPE, fixed seed, SQLite under build/search by default) over
sixteen parameters: the starvers' finger counts, the reference's fingers (the mirror ratio), the
segment counts of MNT (the gain), MNB and MPI, the decoupling above the sizes that the drift and
supply studies found, two scales of the tap drivers, the bridge's unit widths and its four
weights. The model judges each trial at the seven corners against our margins (fc at 0.2 V at
most 3.5 GHz, at VDD - 0.2 V at least 4.3 GHz, a rise of 50 MHz at every step of its five-point
scan, the three trims within reach, psd_gps at most -80 dBm/MHz, vpp at least 300 mV at
ss_1v10_80, eight sub-pulses, and the control cell at most 6 uA at the tt 4.2 GHz trim), and the
objective is the energy at tt and then the device area. Each round ends by running its best two
candidates, or its least violating where none is feasible, through the pulse and sweep benches at
the seven corners, and the next round scales the model's fc and vpp and shifts its psd_gps by what
those runs found (runs/search.md).

The study of record (100 trials in two rounds at commit 4a8aec5, runs/search.md) found no
candidate that met every margin in the model. It ended with an error that named fc at 0.2 V,
the trims' reach and vpp as binding, and 17 trials that the model could not evaluate, because the
line stopped or the pulse ran past the spectrum's window. Its four confirmed candidates missed
rows in ngspice as well: vpp at the ss corners (89 to 184 mV against 250), the rise of fc at
every step at tt, and at some corners a trim out of reach. At those candidates the model's vpp ran up to
3.6 times too high at ss_1v10_m40 and its fc at VDD - 0.2 V up to 25 % too high, far more than
on the committed design (runs/model.md). The committed design itself meets every margin in the
model but neither the vpp nor the psd_gps margin in ngspice (254 mV and -76.9 dBm/MHz). So the
model is not yet good enough to size the bridge and its drivers, designs/uwb_tx.toml stays the
hand-sized design, and the search wrote no design file (pending row pyrite:core:search).

The same study driven by the pulse bench at tt alone (40 trials by four workers) found a
candidate that met every row judged at tt after 10 ngspice decks and 17 minutes of CPU, and its
best reached 19.2 pJ at tt against 26.3 pJ of the committed design, with half-size final drivers
and a 45 um bridge unit. It was judged at tt only. Run at the seven corners afterwards
(`python3 perf/confirm_trial.py --storage sqlite:///build/search/uwb_tx_ngspice.db --study
uwb_tx_ngspice --trial 31 --jobs 6`), that best candidate missed vpp at ss_1v10_80 (185 mV against
250 mV), psd_gps came to -75.5 dBm/MHz at ff_1v30_m40, and at ss_1v10_m40 the pulse at VCTRL =
0.2 V ran past the spectrum's window, so the benches stopped there. A study on the pulse bench at
tt alone is cheap to start, but it leaves the corners that bind this design unseen.

The transmitter's layout
------------------------

The transmitter is drawn by pyrite_sizer/layout/tx.py from the sizes in designs/uwb_tx.toml. The
line sits on top in its guard ring, as uwb_vcdl draws it. Under it the nine tap drivers stand
upright, each a row cell turned by 90 degrees and placed under its own tap, so that every tap
leaves the line on the same Metal4 stub and meets its driver's input at the same offset. Under the
drivers lies the bridge as one row cell: window k's two PMOS devices over its two NMOS devices,
windows 1 to 8 from left to right, so that the two legs take turns along the row and see the same
gradients, with MDP at the left end and MDN at the right. The rows of MCDD (islands of five fingers
of 19 um at l = 4 um) and MRDD lie under the bridge, mirrored in turn so that neighbouring rows share
a rail.
The tap drivers' T and C outputs reach the bridge's channel on Metal4 drops. VDDL stays on the
line's own rails, apart from VDD.

The first drawing passed DRC and LVS, but on its extracted netlist the pulse came out at half the
schematic's swing. The spectrum bench's deck at tt at VCTRL = 0.368 V (from `signoff sim
signoff/uwb_tx.toml spectrum --corner tt_1v20_27`, rerun by hand with the extracted netlist of each
drawing and KLU) gave vpp = 273 mV at an fc of 4.38 GHz, against 526 mV with every resistor of the
same extraction shorted, and 571 mV at 3.88 GHz on the schematic. We shorted the resistors of one
group of nets at a time in scratch copies of that netlist to see where the swing went: the stacks'
inner nodes pa and na gave back 89 mV, the supplies 53 mV, T and C 29 mV and the outputs 11 mV. In
the kit's extraction rules a contact or a via counts 9 to 20 ohm, so every single via on a path
that carries the bridge's current costs as much as 20 ohm of our 50 ohm load. These changes
followed, each measured on that deck:

- The stacks' inner nodes run on bars over their own two islands, in the slot under the output's,
  doubled in Metal3, instead of through the channel. From the PMOS pair's first device to its
  second at window 4, 35 ohm became 4.0 ohm, and 27 ohm became 5.8 ohm for the NMOS pair
  (resistance between the two devices' terminals, all fingers shorted, from the extracted network).
  vpp rose to 357 mV.
- VDD and VSS have Metal5 buses over the bridge's rails, with via stacks down to the rails every
  2.5 um and to every Metal4 strap, and the ports sit on them. A VSS strap runs over each tap
  driver's VSS rail, with vias along it, so that the final stages at the drivers' far ends return
  their current there and not along 36 um of Metal1. The output strips are 4.5 um wide and take
  their bars from below wherever a bar lies under its own net's strip. vpp rose to 396 and then
  401 mV, and fc to 4.55 GHz, since the line shares VSS.
- Each T and C drop meets the driver's track and the bridge's track through two vias. vpp rose
  to 407 mV.
- From driver 4's output fingers to the gates of NB4 and PA5 the extracted network then still had
  41 ohm, 64 and 77 ohm of it in the last step through the gate column's single Via2 and Via1 and
  the poly. The bridge now draws a second Via1 and Via2 on a column a wire pitch beside the
  router's, where one fits (27 of the bridge's gates), and vpp rose to 412 mV at 4.54 GHz.

The tap-to-tap skew from the line's taps to the drivers' inputs, as the Elmore delay of the
extracted wiring (`make skew`, pyrite_sizer/skew.py, which leaves the gates' capacitance out), is
0.018 ps: every tap sees 70 to 73 ohm to its driver's gates, and the taps' wiring holds 2.8 to
4.4 fF. The extraction splits each capacitor over a net's nodes evenly, so we also took all of a
tap's capacitance at its far end (a scratch script): 0.21 to 0.32 ps, a spread of 0.11 ps, still
under the 1 ps that we asked for.

Of the stretch rows on the area, the layout is 111.97 by 209.11 um against 120 by 80 um (`make
layout`), so the width is met and the height is not. MCDD alone is 7600 um2 of gate, and its five
rows take 102.5 um of the height.

The guard ring is checked by our own rule rules/guard_ring.drc (`make check-ring`). It takes the
ring from the layers, tie diffusion under pSD, covered by Metal1 and contacted, and fails when any
gate of uwb_vcdl lies outside a hole of it, naming the layer where the ring breaks.
tests/test_ring.py holds it to the clean layout, to copies with the ring removed, with a cut
through Activ and Metal1, a cut through Metal1 alone and pSD removed, to a device moved outside,
and to missing or garbled input. These weaknesses of the rule are known and not closed: it reads
only uwb_vcdl's own cell, so shapes that the transmitter's top draws over the ring are not seen;
a sliver of a layer closes the ring, since no width is checked; it does not check that the ring
is on VSS, which LVS does; and it counts only MOS gates as devices.

LU.b of the kit limits the distance from any part of N+Activ outside NWell to a substrate tie to
20 um. The kit's KLayout deck grows the ties by 20 um and flags only an N+Activ shape that they miss
altogether, so a finger whose near end lies by a tie passes there however long it is. Our own check
pyrite_sizer/latchup.py (`make check-latchup`, also run by `make test`) judges every part. It takes
N+Activ and the ties (Activ under pSD) outside NWell as the kit's deck derives them, grows the ties
by a 64-gon inscribed in the 20 um circle, and fails on whatever N+Activ is left. It also gives the
farthest part's distance, by bisection on the radius, which may read up to 0.12 % high off the axes
and never low. The limit is read from the kit's rule values. MCDD's fingers are 19 um (100 of them),
because the capacitor's rows have a tie on one side only and a 20 um finger would end 20.33 um from it.
`make check-latchup` gives the farthest part at 19.33 um in uwb_tx and 13.15 um in uwb_vcdl.
tests/test_latchup.py holds it to islands at the limit and 1 nm past it, to one off the axes
against the hand-worked distance, to two islands in both orders, to N+Activ in NWell and to missing
or garbled input, and the fault long_cap_fingers draws MCDD's 20 um fingers again. These weaknesses
are known and not closed: a tie counts whether or not it is contacted or on VSS, and a layout that
draws nSD:block, PWell:block or DigiSub fails the check rather than being judged.

The extracted transmitter
-------------------------

The extraction of the first drawing of the transmitter held 1791 devices, one for each finger,
against 318 in the schematic, and ngspice solved 8622 equations for it. One short run of the
spectrum bench's deck at tt (5.2 ns) took:

+---------------------------------------------+-------------+
| netlist and solver                          | one run (s) |
+=============================================+=============+
| schematic, default solver                   | 16          |
+---------------------------------------------+-------------+
| first drawing extracted, default solver     | 2326        |
+---------------------------------------------+-------------+
| first drawing extracted, KLU                | 173         |
+---------------------------------------------+-------------+
| first drawing extracted, KLU, rshunt = 1e12 | 160         |
+---------------------------------------------+-------------+
| final drawing extracted, KLU                | 150 to 180  |
+---------------------------------------------+-------------+

The default solver and KLU gave the same fc, bw3, PSD figures and vpp to four digits, and KLU
printed no warning at that point. A shunt of 1e12 ohm at every node moved fc by 0.2 MHz and took 8 %
less time. Without it the operating point failed at some sweep points of tt, fs_1v20_27 and
ss_1v10_m40 (a signoff run at commit 47d5efd), so the transmitter's decks used `.option klu
rshunt=1e12` whenever the netlist was extracted (bench.EXTRACTED_OPTIONS), and now use 1e11 ohm (see
"CI time on the extracted transmitter"). The operating point takes 47 s of such a run, with dynamic
gmin stepping; a longer first Newton (itl1 = 400) made the run slower (194 s). MCDD drawn as 38
fingers of 100 um instead of 380 of 10 um would take 12 % off a run (141 s, from a netlist edited to
that effect), and the search may size it so. One whole 1 us period for the energy took 259 s. The
figures of the last row were taken while other runs shared the machine. These runs are scratch
decks, kept out of the repository.

CI time
-------

With the transmitter's layout every row runs on its extraction, and one short run there costs ten
times the schematic's on KLU (see "The extracted transmitter"). Two of the levers that the plan
names are taken. The pulse bench takes each trim's first VCTRL from the sizing model's fc over the
control range (the sweep bench's model on the same extraction), confirms it with one run and takes
one secant step through the confirmed runs at most, so the five-point scan is gone: three to six
short runs a corner where it had eight to eleven. A target that an end of the range cannot reach
within 20 MHz still fails the bench. tests/test_tx_bench.py holds the flow on synthetic lines, and a
straight model of a curved line, which leaves the 4.2 GHz trim 45 MHz off after the one step, is a
listed miss. The decks of the extracted transmitter run on KLU.

A clean clone's `.ci/run` of commit 99fb34a on 8 cores (`HOME=/tmp/homef taskset -c 0-7 bash
.ci/run`) took 48 min 33 s and ended SIGNOFF OPEN with exit 0: pytest 264 s, tables 182 s, the spec
group 2348 s and the faults 50 s (halved_final_pmos is not simulated, since its row vpp already
misses). The spec group's benches used, from their run folders' file times:

+------------------------------+---------------+---------------------+
| bench                        | core-minutes  | longest run (min)   |
+==============================+===============+=====================+
| sweep, 7 corners             | 100.5         | 15.8                |
+------------------------------+---------------+---------------------+
| pulse, 7 corners (energy tt) | 100.6         | 19.4                |
+------------------------------+---------------+---------------------+
| spectrum, 30 samples         | 76.0          | 3.0                 |
+------------------------------+---------------+---------------------+
| vcdl, 7 corners              | 22.3          | 3.5                 |
+------------------------------+---------------+---------------------+
| total                        | 299.5         |                     |
+------------------------------+---------------+---------------------+

With pytest, the tables (8 jobs for 182 s) and the layout checks that is some 335 core-minutes, so
CI on 2 cores would take near 170 minutes, about three times the limit of 60. That run was not
made: it would not have ended in the time we had. The plan's table priced the extracted benches at
three times the schematic's cost of a run, and measured they cost ten. Once a fault row is met,
halved_final_pmos adds the pulse bench at seven corners again, some 100 core-minutes more. The
levers that are left are the energy's short form and fewer devices in the extraction (MCDD's
fingers are a fifth of them).

The same run's sweep at ss_1v10_m40 gave 5.119 GHz at its eighth point, where a run of the same
layout at commit 8c01fb2 (`signoff run signoff/uwb_tx.toml --only spec` on a clean clone) gave
4.750 GHz and so read tuning_monotonic 0 there; the other points of both runs agree within 1 MHz.
Why that one point differs between the runs is not traced.


CI time on the extracted transmitter
------------------------------------

These changes came after the run above. The figures in this section are from scratch decks of the
benches' short run on the extracted transmitter, run by hand under `ngspice -b` on one core each and
kept out of the repository, unless a CI run is named.

**The step of the short runs.** The pulse bench's confirming runs and the spectrum bench ran at a
fixed 5 ps step limit and the sweep at 10 ps. On the extraction ngspice's truncation-error control,
at its default trtol of 7, let the step grow to any limit given, so the limit set every step. With
trtol = 0.3 the truncation error sets the step through the pulse, and a 50 ps limit only bounds the
quiet stretches. Against a 2 ps run of the same deck:

+---------------------------+-------------+--------------+----------------+------------------+
| short run                 | time points | fc off (MHz) | vpp off (%)    | psd_gps off (dB) |
|                           | (tt)        | tt, ff, ss   | tt, ff, ss     | tt, ff, ss       |
+===========================+=============+==============+================+==================+
| 5 ps limit (pulse before) | 1056        | -2, -, -     | -0.2, -, -     | -0.01, -, -      |
+---------------------------+-------------+--------------+----------------+------------------+
| 10 ps limit (sweep        | 537         | -10, -12,    | -1.2, -1.0,    | -0.06, -0.02,    |
| before)                   |             | -17.5        | -1.0           | -0.01            |
+---------------------------+-------------+--------------+----------------+------------------+
| trtol 1, 50 ps limit      | 280         | -8.5, -9.2,  | -1.0, -1.5,    | -0.38, -0.13,    |
|                           |             | -44          | +0.2           | +0.16            |
+---------------------------+-------------+--------------+----------------+------------------+
| trtol 0.5, 50 ps limit    | 360         | -8.2, -6.3,  | -0.4, -0.7,    | -0.18, -0.01,    |
|                           |             | -19.5        | -0.2           | +0.14            |
+---------------------------+-------------+--------------+----------------+------------------+
| trtol 0.3, 50 ps limit    | 433         | -5.6, -4.0,  | -0.3, -0.5,    | -0.20, +0.01,    |
| (now)                     |             | -9.3         | -0.2           | +0.09            |
+---------------------------+-------------+--------------+----------------+------------------+
| trtol 0.2, 50 ps limit    | 502         | -4.7, -, -8.0| -0.3, -, -0.4  | -0.12, -, +0.04  |
+---------------------------+-------------+--------------+----------------+------------------+

The points are tt_1v20_27 at VCTRL = 0.368 V, ff_1v30_m40 at 0.2 V and ss_1v10_80 at 0.9 V (a dash
is a run that was not made). Resampling the coarse runs by cubic splines instead of straight lines
moved fc by 1 MHz or less, so the error lies in the integration and not in the spectrum's
resampling. All short runs (pulse, sweep, spectrum and the vcdl bench's trim scan on the schematic)
now run at trtol = 0.3 under a 50 ps limit (bench.SHORT_TRTOL, bench.SHORT_STEP_LIMIT_PS): the sweep
is more accurate than it was, in fewer time points, and the pulse bench's runs take 40 % of their
time points. One run at tt took 83 s against 139 s at 5 ps.

**The operating point.** A CI run of commit 8a0777d (a clean clone on 6 cores) failed: at
ss_1v10_m40 the sweep's eighth point (VCTRL = 0.8125 V) ended with "Transient op failed, timestep
too small" after gmin and source stepping had failed, so that corner gave no sweep figures and
fc_high, a met row, had no value. Magic's extraction names and orders the nodes differently from run
to run, so a marginal operating point fails in one run and not in another (a diff of two extractions
of the same layout runs to 15,520 lines). The singular-matrix warnings point at nodes that have no
DC path when the devices around them are off: MCDD's inner node nd and the inner nodes of the
bridge's stacks. An operating point at each of the 63 sweep points (seven corners) on that
extraction, by itself: with rshunt = 1e12 ohm one failed (fs_1v20_27 at 1.0 V) and the rest took 31
s on average while six shared the machine; with 1e11 ohm (10 pS at every node) all 63 converged in
26 s on average, and the node voltages of both agreed within 3.2 mV where both converged, except at
the inner nodes of the control cell's MPI chain at the top two points of a corner (up to 1.14 V),
where MPI is off, and at the inner nodes of the bridge's PMOS stacks at ss_1v10_m40 (0.14 V). The
shunt draws its current from the supplies: one whole period at the tt 3.6 GHz trim gave 24.772
against 24.745 pJ (+0.11 %). The decks of the extracted transmitter now use `.option klu
rshunt=1e11`. Source stepping alone (gminsteps = 0) took 207 Newton iterations where gmin stepping
took 526, but it failed at 5 of the first 19 points tried, so it is not used. The eighth point at
ss_1v10_m40 is also the one whose fc differed between two earlier runs of the same layout (5.119
against 4.750 GHz, above), which fits an operating point that lands in different states from run to
run; that was not checked further.

**The fall at the top of ss_1v10_80.** The sweep's seventh and eighth points there (VCTRL = 0.725
and 0.8125 V), run by themselves on the same extraction at trtol = 0.3, gave fc 4.638 and 4.574 GHz
and vpp 160 and 149 mV with the 1e11 ohm shunt, and 4.637 and 4.572 GHz with 1e12 ohm. The fall is
therefore the circuit's and not its operating point's; its cause is not traced.

**Nodesets.** From its default start every operating point of the extracted transmitter, run by
itself, used gmin stepping, 630 Newton iterations and 26 s on average. Started from the node
voltages of the operating point at another VCTRL of the same corner (.nodeset on each of the 3292
nodes), it took 5 iterations from a neighbouring point at tt, and 10, 13 and 8 from 0.2 V to the top
of the range at tt, ss_1v10_m40 and ff_1v30_m40, and the node voltages agreed with those from the
default start within 0.5 mV. The sweep and the pulse bench therefore first find one operating point
(at the sweep's middle point, or at the middle trim) and start every later one from it
(bench.seed_nodesets); the confirming, secant and energy decks of the pulse bench share it. The
spectrum bench, which runs one point a sample, had no seed then. The seed now comes from the
schematic's operating point instead ("Nodesets from the schematic", below). The gain is smaller than the single operating points suggest:
inside one deck the later points already cost less than the first (in the CI run of ca1ebd8 below,
78 to 94 s for a sweep's first point and 58 to 80 s for its second), and the seed costs 38 to 40 s.
In a 2-core CI run of commit f29394e (a clean clone under `taskset -c 0,1` while another run used
the other six cores) the seed and the nine points took 597 s at tt and 600 s at ss_1v10_m40, against
656 and 646 s for the nine points in the run of ca1ebd8, about 5 % less, with every fc within 0.5
MHz.

**Nodesets from the schematic.** That seed cost as much as an unseeded operating point, and the
spectrum bench's 30 samples had none. The schematic's operating point costs about 4 s, and Magic names
each piece of an extracted net after the net (x1/n as x1_n and x1_n__SUFFIX, a port's pieces as
PORT__SUFFIX), so every extracted node can start at its schematic net's voltage
(bench.extracted_nodes and bench.extracted_voltages). On the extraction of the CI run of 462ac17 at
tt and VCTRL = 0.6 V, run alone on one core, the operating point took 813 Newton iterations with gmin
stepping and 30.8 s from the default start, and 7 iterations and 4.2 s from the schematic's voltages;
each of the 1437 extracted nodes that are not pieces of a port found its schematic net, and the two operating
points agreed within 0.05 mV at every node. The sweep, the pulse bench and each spectrum sample now
take their nodesets from the schematic's operating point (bench.seed_nodesets).
tests/test_tx_bench.py holds it on a small schematic and its copy flattened in Magic's form
(tests/cases/seed_schematic.spice and seed_extracted.spice): the seeded operating point at 0.7 V
equals the unseeded one within 1 mV, where the seed at 0.3 V lies more than 10 mV off in VBN.

**The line's decks on KLU.** The vcdl bench's decks of the extracted line still ran on ngspice's
default solver, which spent half of each run in the matrix factor. With `.option klu rshunt=1e11`,
as on the transmitter, the one-shot deck at tt (the vcdl bench's deck of the CI run of 462ac17) took
29.4 s against 65.9 s and the clocked deck 37.7 s against 68.7 s, each pair run side by side on two
cores. t_stage moved by 0.13 ps at most (158.117 against 158.244 ps falling at 0.2 V), the bias
current by +0.005 uA (the shunt's) and the clocked drift from 0.027 to 0.025 %. Both decks of the
extracted line now run so (bench.line_deck); the schematic line keeps the default solver.

**The CI run.** A clean clone of commit ca1ebd8, which has the step and the shunt but not the
nodesets (`HOME=/tmp/homeci2 CI=true taskset -c 2-7 bash .ci/run`, 6 cores, while scratch runs used
the other two), took 48 min 12 s and ended SIGNOFF OPEN with exit 0: pytest 249 s, the spec group
2354 s. runs/tx.md is made from that run. Against the run of 99fb34a, vpp at ss_1v10_m40 fell from
203.8 to 192.7 mV, where the shunt moved the inner nodes of the bridge's PMOS stacks by 0.14 V at
the operating point, and fc at the top of the range rose by up to 1.3 % (9.991 against 9.863 GHz at
ff_1v30_m40), where the 10 ps limit had read low. Its benches used, from their run folders' file
times:

+------------------------------+---------------------------+---------------------------+
| bench                        | core-minutes, ca1ebd8     | core-minutes, 99fb34a     |
+==============================+===========================+===========================+
| sweep, 7 corners             | 74.5                      | 100.5                     |
+------------------------------+---------------------------+---------------------------+
| pulse, 7 corners (energy tt) | 67.4                      | 100.6                     |
+------------------------------+---------------------------+---------------------------+
| spectrum, 30 samples         | 44.9                      | 76.0                      |
+------------------------------+---------------------------+---------------------------+
| vcdl, 7 corners              | 28.0                      | 22.3                      |
+------------------------------+---------------------------+---------------------------+
| total                        | 214.8                     | 299.5                     |
+------------------------------+---------------------------+---------------------------+

The vcdl bench's extracted decks did not change; why it took longer is not traced (other runs shared
the machine). With the nodesets taking some 5 % off the sweep, the benches alone need about 100
minutes on 2 cores, so CI stays over its 60-minute limit. That limit is not a row of the
specification, and signoff/pending may hold only the locked rows and rows whose reason starts with
'tool:', so it is stated here and not listed there.

**Fewer fingers.** MCDD drawn as 190 fingers of 20 um instead of 380 of 10 um (a scratch copy of
designs/uwb_tx.toml) left 1601 devices in the extraction against 1791 and made the layout 3 um
taller. Its transient took 43 s of load and factor time against 46 s (7 % less, two runs side by
side), so the capacitor stayed as sized at first.

**MCDD at 4 um.** With the operating points seeded, the transient is nearly all of a run, and its
load and factor time go with the devices. MCDD as 95 fingers of 20 um at l = 4 um (1900 um, the same
gate area as 3800 um at 2 um) left 1506 devices in the extraction against 1791 and 7587 circuit
equations against 8672. The capacitor's rows hold as many fingers as fit in 22 um of gate length
(layout.tx.CAP_ISLAND_GATE), five rows in place of nine, and the layout grew from 210.99 to 214.11 um
in height; DRC, LVS and pex pass. One short run at tt and VCTRL = 0.6 V (unseeded, each paired with
the old extraction on the other core of two) took 0.66 to 0.95 of the old run's transient time in
four pairs, 0.85 at the median, and gave fc 6.1765 against 6.1844 GHz and vpp 235.6 against 236.3
mV. The series resistance of the channel grows with l over w, from about 0.1 to 0.5 ohm by a
square-law estimate, beside MRDD's 5 ohm. designs/uwb_tx.toml now holds MCDD at l = 4 um as 100
fingers of 19 um, for LU.b (see "The transmitter's layout"), and the search's supply_decap_width
runs from 1900 to 3000 um at 4 um, the gate areas of its earlier 3800 to 6000 um at 2 um.

**CI on 2 cores after these changes.** A clean clone of commit 98b5e90 (the schematic nodesets,
the line's decks on KLU and MCDD at 4 um) under `HOME=/tmp/homeci8 CI=true taskset -c 0,1 bash
.ci/run` took 78 min 0 s and ended SIGNOFF OPEN with exit 0, while scratch runs (the model's
studies) used five of the other six cores. pytest took 221 s, the spec group 4063 s and the faults
36 s. runs/tx.md is made from this run. Its benches used, from their run folders' file times:

+------------------------------+---------------------------+---------------------------+
| bench                        | core-minutes, 98b5e90     | core-minutes, f29394e     |
|                              | (2 cores)                 | (2 cores)                 |
+==============================+===========================+===========================+
| sweep, 7 corners             | 48.2                      | 61.1                      |
+------------------------------+---------------------------+---------------------------+
| pulse, 7 corners (energy tt) | 41.7                      | 55.7                      |
+------------------------------+---------------------------+---------------------------+
| spectrum, 30 samples         | 28.0                      | 41.1                      |
+------------------------------+---------------------------+---------------------------+
| vcdl, 7 corners              | 14.7                      | 21.7                      |
+------------------------------+---------------------------+---------------------------+
| total                        | 132.6                     | 179.6                     |
+------------------------------+---------------------------+---------------------------+

CI thus stays 18 minutes over its 60-minute limit on 2 cores. The benches alone would have to come
down to about 90 core-minutes. A short run of the extracted transmitter is now its transient, whose
load and factor time go with the PSP devices (three inner nodes each), and the nine tap drivers
hold some 770 of the 1511 that `signoff extract signoff/uwb_tx.toml uwb_tx` now gives. Their
fingers are 4 um, as wide as an upright driver fits under its tap, so fewer devices there means
another floorplan or smaller drivers, which the search has to size
with vpp, which already misses at the slow corners. Scratch runs of other solver settings at tt
and 0.6 V (one each, against the 2 ps reference's fc of 6.1936 GHz) gave no such lever: trtol = 1
took 834 Newton iterations against 1235 but read fc 30 MHz low, reltol = 2e-3 took 974 and read it
18 MHz low, gear integration took 1647, and a step limit of 100 or 200 ps or a first step of 10 ps
changed nothing.

The earlier runs below were all on the schematic transmitter.

The time of a CI run on 2 cores grew with the matched cell, the decoupling and the clocked run,
to over 60 minutes. These changes shortened it; a clean clone's `.ci/run` under `taskset -c 0,1`
with an empty HOME then took 47 min 50 s (commit b83cc0c):

- The whole-period energy runs only at the corners where a row reads pulse.energy_pj, which the
  specification limits to tt (bench.energy_corners reads the limits file). Each period takes
  some 4 minutes of one core.
- The confirming runs of the pulse bench and the spectrum bench use a 5 ps step limit instead of
  2 ps. At the three trims at tt on the schematic, fc moved by at most 3 MHz, the PSD figures by
  at most 0.02 dB, bw3 by 0.8 MHz and vpp by 0.25 % (1.3 mV), in 42 % of the time (48 against
  116 s for the three runs, the confirming deck of `signoff sim signoff/uwb_tx.toml pulse
  --corner tt_1v20_27 --schematic` rerun with each limit).
- The sweep bench and the scans that place the trims use a 10 ps step limit instead of 5 ps. On
  the nine sweep points at tt (the sweep deck of the signoff run, rerun with each limit) fc came
  out 1 MHz lower at 0.2 V and up to 34 MHz lower at 1.0 V, the steps between points changed by
  at most 11 MHz against a least step of 107 MHz over the corners at 5 ps, and the runs took 83 against
  122 s.
- The clocked run ends 2 ns after the last clock edge instead of 4.5 ns, twice the line's delay
  at the trim.
- The line's one-shot runs stop at 8.5 ns instead of 11 ns, with the clock low for 3 ns.
- Bench vcdl runs the line one-shot at the two ends of the control range, which the rows
  t_stage_low and t_stage_high read, instead of nine points, and takes the static bias current
  from the operating point at the start of the run at VDD - 0.2 V instead of a separate one. On
  the extracted line at tt the nine-point runs took 6.7 minutes of one core, against 9.3 minutes
  for the whole bench with the clocked run (`signoff run signoff/uwb_tx.toml` on 6 cores). The
  model's comparison with the extracted line (runs/model.md) therefore has two points per
  corner, where it had nine.
- The whole-period energy runs at ngspice's default reltol of 1e-3 with trtol = 1, where it ran
  at reltol = 1e-4. At the tt 3.6 GHz trim it gave 26.319 against 26.305 pJ (+0.05 %) in 198
  against 361 s (one period from the deck of the pulse bench, run with each setting while other
  runs shared the machine). On the stand-in of tests/test_tx_bench.py, the slow test that holds
  the 1 ns step-limit run to a 2 ps one over a 60 ns period now misses: 4.8456 against 4.8732 pJ
  (-0.57 %, limit 0.2 %), where at reltol = 1e-4 it agreed within 0.02 %. It is kept as a listed
  miss (`make test-slow`); the energy row's limit lies 12 % over the measured figure.

With the pulse model and the search, the same measure on commit ebeb400 took 59 min 58 s, just
under the limit, while other ngspice runs used the machine's other six cores: pytest 279 s against
113 s, the spec group 2250 s against 1919 s and the faults 747 s against 627 s. The new tests took
most of pytest's growth, 110 s of it the comparison of the model's energy over a 100 ns period
with ngspice, which now runs with the slow tests. The sweep bench now predicts the bridge's pulse
at each of its nine points, and a second line prediction 50 mV lower, and after that run it
predicts the schematic line once where it did so twice. The run after these two changes was made
on 8 cores only, so the 2-core time of the final commit was not measured.

We tried ngspice's KLU solver on the extracted line: one run took 36 against 64 s with equal
figures, but the whole bench deck then stopped on a warning of a singular matrix at an inner node
of a stage, so the default solver stays. The extracted line with the decoupling has 341 device
instances and 1509 resistors, and each operating point there takes some 20 s, so bench vcdl
stays the longest bench per corner.

Cases from a second review
--------------------------

Status is one of fixed, already handled, not built yet, still open (and listed), or wrong.
Every case below bears on the loop, which has no schematic yet, so each one is a rule that the
loop must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 18 10 32

   * - No.
     - Case
     - Where it bears
     - Status
     - What was done
   * - 1
     - Stopping FREF to save the replica's 6 mW leaves the pump-down current on, because the
       last FREF edge leaves S8 a period later with no FREF edge to clear it, and VCTRL runs to
       the slow end far faster than the leakage droop of the plan. The loop has no other way to
       hold, since its only other input RESETN forces VCTRL to VDD - 0.2 V.
     - "pyrite-sizer architecture", section Delay-locked loop (ports and analog hold), and
       finding R9
     - not built yet
     - The loop gets a HOLD input that clears the detector and turns both pump switches off
       without forcing VCTRL. HOLD is asserted before FREF stops. A lock bench run holds,
       stops FREF and checks VCTRL. The rule stands in the reason of the pending row dll:spec:vctrl_headroom.
   * - 2
     - The detector times rising edges, but the pulse is made by the falling edge, and the
       taps keep the clock's polarity, so the NMOS starvers set the rising edges and the PMOS
       starvers the falling ones. At sf or fs a buffer threshold 50 mV from mid-supply makes
       the two stage delays differ by about 16 ps, and at FREF = 0.9 GHz the pulse then runs
       at about 123 or 155 ps instead of 138.9 ps, putting fc some 0.4 GHz off where no row
       sees it.
     - "pyrite-sizer architecture", section Delay-locked loop (detector), and the lock
       bench
     - not built yet
     - Bench vcdl measures t_stage of both edges at every corner, and the two differ far more
       than the case assumed (runs/vcdl.md): at VCTRL = 0.2 V the falling edge takes 162.9 ps and
       the rising edge 206.7 ps at fs, and 227.1 ps against 151.3 ps at sf. The loop's detector will compare falling edges, the edge that
       makes the pulse. The lock bench fails when the transmitter's fc differs from
       0.98 x 4 FREF by more than a tolerance stated with that bench. The rule stands in the
       reason of the pending row dll:spec:fc_prediction.
   * - 3
     - The detector compares S8 with FREF rather than with the replica's S0, so the input
       buffer's delay falls inside the locked period (t_buffer + 8 t_stage = T_ref). With a
       50 ps buffer at FREF = 0.9 GHz, t_stage comes to 132.6 ps instead of 138.9 ps, and fc
       is about 5 % high by an amount that changes with corner.
     - "pyrite-sizer architecture", section Delay-locked loop, finding R1 and the loop row
       phase_error
     - not built yet
     - The detector's reference input is the replica's own S0, loaded like S8, and
       phase_error is measured between S0 and S8. The rule stands in the reason of the pending
       row dll:spec:phase_error.
   * - 4
     - Masking only the first FREF edge fails when the line starts near one period. At a slow
       corner with FREF = 1.08 GHz and a line delay of 0.97 T at reset, S8 rises before the
       masked edge, pump-down runs for nearly two periods and each later S8 edge lands just
       after the clearing edge, until the delay reaches 2 T or the slow end.
     - finding R2 and the loop row locked
     - not built yet
     - The whole detector stays in reset until the first FREF edge after release, so S8 edges
       before that edge are ignored as well. The rule stands in the reason of the pending row
       dll:spec:locked.
