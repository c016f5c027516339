.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=========================
escort-lock design notes
=========================

Each note gives a failure met while the first cut was built, its cause and its
fix. Figures come from the schematic. A run named ``BENCH, CORNER`` is
``signoff sim signoff/escort_lock.toml BENCH --corner CORNER``; a scratch run is
a deck outside the project, named as such.

1. VCO and coil
===============

1.1 Reversed coil half
----------------------

The first coil model had both halves written from the tank node towards the
centre tap with positive coupling, so a differential current saw opposing flux
and 0.67 nH instead of 2 nH. The tank resonated above 3.5 GHz and the VCO did
not start. The second half is now written from the centre tap to tank_n, so
the coupling of 0.5 aids and the differential inductance is 2.0 nH.

1.2 Band bank inverters doubled the run time
--------------------------------------------

An NMOS bank switch driven from the band bit adds capacitance when the bit is
high, which made band 7 the lowest band. The first fix added an inverter and
two pull-downs per bit, twelve devices that doubled the CPU time of every
bench. The switch gates are now tied to vdd and each channel is biased from
its band bit through rppd. A low bit holds the channel at 0 V (switch on), a
high bit lifts it to vdd (switch off), so band 0 is the lowest band.

1.3 Floating tail while disabled
--------------------------------

With en low the tail and foot nodes were held only by sub-threshold currents,
and ngspice took about 25 Newton iterations a step (12 s of a 17 s start-up
run before the enable edge). A 100 kohm rppd from foot to vss brought it to two
iterations a step.

1.4 Kit varactor fails above 55 C
---------------------------------

Every transient with sg13_hv_svaricap stopped at the first time point at
60 C and 85 C ("trouble with dsubw"), even for a lone varactor, and AC runs
gave NaN capacitance. The kit's well diode has vj = 0.1 V, which the
temperature scaling of ngspice drives out of range. Every deck that contains
el_vco holds the five dsubw instances at 27 C with
``alter @d.PATH.xvarN.dsubw[temp] = 27`` before each run. The diode's area is
given in m^2 against a per-area cjo, so its charge is about 1e-25 F and no
figure moves.

1.5 Timestep stall on vctrl
---------------------------

With no capacitor on vctrl some rppd bench sources stalled the transient at
Vctrl 1.0 V at femtosecond steps. The 15 fF wire load on vctrl inside el_vco
cleared it.

1.6 Varactor load on vctrl and the filter
-----------------------------------------

The plan assumed 0.6 to 0.9 pF of varactor on vctrl. The svaricap changes its
tank capacitance by only about 11% of its well capacitance over Vctrl 0.2 to
1.0 V, and the tank needs about 150 fF a band, so five of the largest cells
are needed and about 2.1 pF sits on vctrl (loop_ac, tt). The varactor gates
are AC-coupled through 6 pF and biased through 19 kohm, so above about 1 MHz
they follow vctrl by 14% and the loop sees about 0.86 of the static Kvco.
With the planned filter the phase margin fell to 46.3 degrees at tt, 48.1 at
ss_cold and 45.0 at ff_cold (loop_ac). Three attempts on the filter are
recorded in section 3.

1.7 Frequency depends on the time step
--------------------------------------

With a 4 ps maximum step the VCO ran 2.1 MHz lower than with 2 ps at
2.34 GHz, so the bands bench uses 2 ps. The lock run uses 10 ps for its CPU
budget and its VCO runs some MHz lower. The lock bench therefore finds its
start band with 2 ps runs, and the loop pulls the difference. The band
curves later moved to the trapezoidal rule at 4 ps, which gives gear's 2 ps
figures (7.8), and the lock run to the trapezoidal rule at 10 ps, whose VCO
runs 3 to 5 MHz below the band curves against 15 to 17 MHz for gear (7.10).

1.8 Off bank switches conducted at the trough
---------------------------------------------

With every switch gate tied to vdd, an off switch has its channel biased at
vdd and the tank swing coupled onto it through the bank capacitor. At ff_cold
the channel dipped to 0.79 V, a gate-source voltage of 0.53 V against a
threshold of 0.40 V, and a DC operating point of one 48 um switch at that bias
gives about 1 mA (vco_stress, ff_cold, and a scratch operating-point deck).
Each switch gate now sits on an equal rppd divider between vdd and its
inverted band bit, so an off gate rests at vdd/2. The off switches then stay
below 0 V of gate-source voltage at ff_cold and tt, and their gate-drain
voltage at the crest is at most 1.33 V (vco_stress).

1.9 Core pair above the gate rating at ff_cold
----------------------------------------------

Once the off switches no longer loaded the tank, the ff_cold swing grew and
the core pair's drain-source voltage reached 1.66 V in band 7, above the
1.65 V that the kit's process specification gives for sg13_lv devices
(SG13G2 Process Specification, section 2.1). The tail resistor was raised
from 82 ohm to 100 ohm. The peak is now 1.52 V (vco_stress, ff_cold) and the
start-up amplitude at ss_cold falls from 677 mV to 542 mV against the limit
of 400 mV (startup, ss_cold).

1.10 Kvco threefold over the control range
------------------------------------------

One group of varactors with its gates at vss tuned three times faster at
0.2 V than at 1.0 V (band 4 at tt: 144, 111 and 64 MHz/V), so the loop gain
followed the point where the loop settled. Two groups are now staggered.
Two cells keep their gates at vss and three have them at 0.45 vdd, each
group with its own coupling capacitors and the same bias time constant. The
fixed tank capacitor was cut from 1.16 pF to 1.07 pF to re-centre the bands.
In the middle of the range (0.24 to 0.94 V) the slope of each band now
varies by about 1.3 at tt and 1.6 at ss_hot (bands, every corner), against
2.3 before. At ss_hot and ss_cold the slope below 0.24 V is still low in some
bands (38 to 64 MHz/V). A first stagger with group B at vdd/2 gave a
similar shape (bands, tt, ss_hot and ff_cold).

1.11 Band curves read before the tank reached its amplitude
-----------------------------------------------------------

The 31 ns band-curve deck started the tank from the standard start-up kick,
which takes about 15 ns at tt to reach its amplitude. At ss_hot and ss_cold
the tank was still growing in most windows (band 0 at 7 mV in the first
window at ss_hot and 0.43 V in the last). The frequency rises with the
amplitude, so those points read up to 12 MHz low. f_low read 2.0882 GHz at
ss_hot instead of 2.0954 GHz, and 2.0836 GHz at ss_cold instead of
2.0903 GHz (bands, tests/cases/band_curves.json).

Each point also paired a frequency from the rising edges in a 2 ns window
with the effective Vctrl averaged over the whole window. Vctrl settles
through the 400 ohm source for about 3 ns after each step, so a point fell
off the curve by up to 1.5 MHz and Kvco moved by up to 9.5%. Each point now
takes the frequency from the first to the last rising crossing and from the
first to the last falling crossing of the differential tank, and the
effective Vctrl over exactly those spans, so the pair lies on the curve
while Vctrl drifts.

The deck kicks the tank at 0.15 ns with a 30 mA pulse of its own, to about
0.55 V in band 0 and 0.8 V in band 7 at ss_hot. This is near the running
amplitude at the slow corners, where the amplitude settles with a time
constant of about 5 ns (1.3 ns at tt). A 46 mA pulse left the first point
1.1 MHz high at ss_hot. The first window is 3.5 to 5.0 ns, each later window
starts 1.4 ns after its Vctrl step and lasts 1.5 ns, and the run stops at
17 ns. The standard kick remains the start-up condition of the startup
bench. The band-curve run fell from 184 to 190 CPU seconds to 108 to 113 at
the four corners (bands, every corner, both decks).

Against the 31 ns deck started near its amplitude, every point of the short
deck agrees within 0.13 MHz at the same effective Vctrl and every Kvco figure
within 1.3%. Where the 31 ns deck with the standard kick had its amplitude,
98 points agree within 0.12 MHz. The phase margin at tt moved from 51.02 to
50.30 degrees through the new points, not the deck (50.27 degrees with the
31 ns deck). At ss_hot it moved from 51.00 to 52.33 degrees and the
crossover from 5.27 to 5.76 MHz, because the 31 ns deck had found a false
Kvco of 168.7 MHz/V while the tank was still growing (loop_ac, tt and
ss_hot, both decks).

2. Dividers and converters
==========================

2.1 Stage 1 current climbed with the tank swing
-----------------------------------------------

The clock switches of el_div2 have no tail device, so their mean current
rises with the clock swing, and stage 1 drew 1.89 mA instead of 1.6 mA at tt.
The coupling capacitor is now 100 fF in every stage with a shunt capacitor
that grows with the stage size, so stage 1 sees about 0.1 V at its switch
gates. The chain draws 2.82 mA at tt (chain, tt).

2.2 Balanced stages did not self-oscillate
------------------------------------------

The first sizing had a hold-pair gain below one, so stages 2 and 3 failed to
divide and a balanced copy only rang down. The data pairs were widened, the
loads raised to 690 ohm and the reference current doubled. Twice the
free-running frequency is now 1.12 times the input rate at ss_cold (chain).

2.3 Stack margin at ss_cold
---------------------------

The stage 1 clock switches had 16 mV of drain-source margin at ss_cold.
Widening them raised the current and lowered the margin further. Reducing the
stage 1 clock swing (2.1) raised the worst margin to 112 mV at ss_cold
(chain, ss_cold). At tt (13 mV) and ff_cold (-146 mV) the data pairs enter
triode at the peak of the larger swing, which no limit bounds.

2.4 Converter duty error of 7% at ss_cold
-----------------------------------------

The first el_c2c took its rppd feedback from the output of each input
inverter. With a rail-to-rail output that feedback sets the input mean to the
output duty cycle times vdd, not to the trip point, and the reference
converters reached 7.0% duty error at ss_cold. Both input inverters are now
biased from a shorted replica inverter through 50 kohm.

2.5 Converter duty error of 1.5% on the divider outputs
-------------------------------------------------------

Each converter path sees one side of a CML output, whose rising and falling
edges differ, so both outputs were about 1.5% long at ff_cold (scratch run of
the chain). A weak cross-coupled pair between the two input inverters makes
them switch at the differential crossing. The worst duty error of the four
converters is now 0.36% (chain, ss_hot).

2.6 Restart captured half a period off at ss_hot
------------------------------------------------

With 6 um reset pull-ups per unit of size the held stage 1 output was only 60%
of its running low level at ss_hot. The stage 2 clock was then held at half
its normal level, and two of the eight release phases settled one stage 1
cycle late, a settled spread of 184 degrees (restart, ss_hot). The pull-ups
were doubled and the settled spread is now at most 45.3 degrees at every
corner. A scratch variant whose held clock decays to balance during the reset
pulse gave 151 degrees, which shows the hazard that the held level removes.

2.7 Balanced stages in the benches
----------------------------------

ngspice adds no noise, so a stage that starts at its balanced operating point
can stay there while its clock runs. The chain and restart benches give a
0.4 ns reset pulse at 0.2 ns.

2.8 Converter wire loads counted twice
--------------------------------------

el_c2c carried 5 fF on each output for the route to the detector, and el_top
carries 8 fF on the same nets for the same route. The drawn cell replaces the
cell's estimate with its own wiring (2.0 fF an output, extracted), so the
5 fF is gone and el_top keeps its 8 fF. The benches that instantiate el_c2c
without el_top (chain, restart, beats, loop_ac and the detector benches
through pd_common.py) now load each converter output with the same 8 fF.

2.9 Converter layout
--------------------

Three points came up while el_c2c was drawn (layout/el_c2c.py):

- The kit's rppd PCell raised an error for a bent 96 um resistor (b = 3,
  ps = 0.5 um). Each bias resistor is eight serial 12 um segments, which LVS
  merges back into one.
- Via landings of 0.4 um on 0.3 um Metal2 links left 0.15 um notches between
  stacked vias (six M2.b errors). The links are now 0.4 um wide.
- The first drawing kept the schematic's 3.5 um fingers, and every finger is
  its own PSP instance after extraction, so the converter went from 14 MOS
  instances to 42. Fingers are now 7 um wherever the device allows (the
  schematic's ng follows), which leaves 24. The duty deck then takes 10.9 CPU
  seconds at tt against 5.8 s on the schematic (8.9 s without the wiring
  capacitors), and the beats bench 395 s against 157 s of wall time.

2.10 Duty bench source with the wrong period
--------------------------------------------

The CML-like drive of the c2c_duty bench first repeated its PWL from a point
that left one side 37.5 ps longer in period than the other. The worst duty
error of the first drawing read 0.71% at tt instead of 0.14%. Each side now
repeats from the end of its own first edge.

2.11 Parasitics hardly move the duty cycle
------------------------------------------

Scratch runs of the first drawing's extracted netlist with added elements
showed how little the duty error depends on wiring. 1 pF on one output moved
it by under 0.2% at ff_cold, and 200 fF on one coupled input node by under
0.1%. The planted layout fault therefore changes devices. It leaves two
fingers of one input PMOS open, and the duty error rises to 1.48 to 1.82%
over the four corners (limit 1%).

2.12 Restart captured half a period off at ss_cold_bcs
------------------------------------------------------

Slow cold transistors with bcs passives lie inside the specification's ranges
but outside the locked corners. There the restart spread read 229.8 degrees
and at ff_hot_low 88.7 degrees (crossed record, restart). The reset pull-ups
were widened from 12 um to 18 um per unit of stage size, which brings every
crossing and every corner under 46 degrees. The restart bench now also runs
the slow cold corner with bcs passives (row divider_restart_crossed). The
planted fault div2_weak_pullup draws the pull-ups at a third of their width
and reads 161.5 degrees at ss_hot.

3. Detector, OTA and filter
===========================

3.1 Detector current below target
---------------------------------

The first detector drew 0.43 mA a path at tt instead of 0.65 mA. Its top
switches work as source followers and set the tail node, so the tail resistor
only saw what was left. The switches were widened and the tail resistor cut to
about 360 ohm, which gives 0.70 mA a path at tt.

3.2 Constant-gm bias off by a factor of 1.5
-------------------------------------------

The PMOS bias core sits in moderate inversion, where I times R is about 90 mV
rather than n Vt ln(4), and the first core drew 23 uA instead of 10 uA. The
core diode was resized to the input pair's current density and the resistor
set to 5.7 kohm. Over the corners gm times the rppd sheet stays within 0.91 to
1.08 of its tt value.

3.3 Silent operating-point failure in loop_ac
---------------------------------------------

At ss_cold the AC deck did not converge, ngspice went on from a wrong
operating point and the bench printed a crossover of 0.23 MHz. The servo now
gets a nodeset at the hold level, and every run fails when ngspice reports
that source stepping failed.

3.4 Open-loop normalisation
---------------------------

The first open loop was scaled by the OTA current into the filter at 10 kHz,
where the OTA output resistance shunts C1, and the bench printed a crossover
of 153 MHz. The scale now comes from a second AC run with vf held by a
source.

3.5 Bistable beat comparators at the operating point
----------------------------------------------------

In every locked input state the BEATF average sits at vdd/2, where its
comparator has two stable states, and the operating point failed to converge
in some runs. The benches give a nodeset for BEATF low and BEATQ high, the
levels of a locked detector.

3.6 Phase search stalling in a mismatch sample
----------------------------------------------

Regula falsi on the OTA current kept one end of its bracket and ended 3 uA
from zero after five runs in one mismatch sample. The spur bench now takes a
secant step through the two points nearest zero and falls back to the bracket
only when that step leaves it.

3.7 The powerup bench does not prove the start-up device
--------------------------------------------------------

With the start-up transistor disconnected the bias still started on the 1 us
supply ramp (scratch copy of powerup, tt). The device is kept, because a
slower ramp or a warm restart need not start the core. The bias_value row
catches a bias that never starts.

3.8 Phase margin short with the measured varactor load
------------------------------------------------------

el_vco puts 2.13 pF on vctrl at tt, and its varactor gates follow vctrl by
about 14% above 1 MHz. With the first filter the pole of R1 with that load
sat near 30 MHz, and loop_ac gave 46.3, 48.1 and 45.0 degrees at tt, ss_cold
and ff_cold against the limit of 50. R1 was lowered to 1.53 kohm and C1
raised to 35 pF, which keeps the zero near 3 MHz and moves the pole of R1
with the varactor to about 50 MHz. K_PD was raised 1.53 times, to 664 uA/rad
at tt, through the OTA transconductance.

The first filter did not hold the values of its comments. R1 (rppd 2 um by
19 um) measured 2.49 kohm at tt and C1 19.2 pF (scratch DC and AC runs), not
2.3 kohm and 20 pF. The new sizes were set from the same scratch runs.

Four attempts were run. The table below gives phase margin and crossover from
loop_ac at each corner (a dash marks a corner not run for that attempt).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - A: R1 1.5 kohm, C1 35 pF, pair 600 um by 0.5 um, tail 210 uA
     - 51.9 deg, 11.40 MHz
     - 53.2 deg, 8.32 MHz
     - 52.7 deg, 8.14 MHz
     - 50.4 deg, 13.29 MHz
   * - B: pair 480 um by 0.45 um
     - 52.9 deg, 11.17 MHz
     - 54.0 deg, 8.12 MHz
     - 53.4 deg, 7.99 MHz
     - 51.5 deg, 13.01 MHz
   * - C: pair 560 um by 0.45 um, R1 1.53 kohm
     - \-
     - \-
     - 53.1 deg, 8.32 MHz
     - 50.9 deg, 13.48 MHz
   * - D (applied): C with the detector load capacitor at 0.22 pF
     - 53.3 deg, 11.51 MHz
     - 54.5 deg, 8.40 MHz
     - 54.0 deg, 8.28 MHz
     - 51.9 deg, 13.25 MHz

3.9 OTA transconductance against its output limit
-------------------------------------------------

The OTA's output saturates near its tail current, and I_max times R1 must
stay at most 0.35 V. With the first OTA gm over I_max was 6.8 per volt, so a
1.53 times larger gm at the same ratio would have put I_max times R1 at
0.39 V. The tail was raised only 1.35 times (210 uA) and the input pair
widened from 250 um to 560 um at minimum length, so it runs at 0.6 of the
bias core's current density and gm over I_max is 8.0 per volt. gm is then
1.80 mS at tt and I_max times R1 is 0.344, 0.253, 0.340 and 0.330 V at tt,
ss_cold, ss_hot and ff_cold (scratch DC runs of the OTA with R1 from the same
corners). gm times R1 stays within 0.88 to 1.11 of tt, against 0.91 to 1.08
before, because the core current hardly rises with temperature while the
deeper pair's gm over current falls with it.

Shorter mirror devices (0.5 um instead of 1 um) halved the OTA's phase lag
at 11 MHz, from 3.7 to 1.8 degrees, but their channel-length modulation
raised the sourced I_max to 250 uA (0.38 V with R1) in a scratch DC run. The
mirrors stay at 1 um. The OTA now draws 0.51 mA from vdd_hv at tt (1.7 mW).

3.10 Detector pole pulled down by the wider OTA pair
----------------------------------------------------

The wider input pair loads pd_p and pd_n with about twice the gate
capacitance, and the detector pole fell from 222 MHz to 149 MHz at tt
(loop_ac, tt, attempt A). Narrowing the pair again (attempt B) left the
crossover at ss_hot at 7.99 MHz. The load capacitor of el_qxor (xcl) was cut
from 0.45 pF to 0.22 pF, which brings the pole back to 210 MHz at tt, 190 MHz
at the slow corners and 226 MHz at ff_cold, and adds about 1 degree at ss_hot
and ff_cold. This is the only change to el_qxor. The spur stays below
-100 dBc at every corner and at -72.0 dBc in the worst of the 12 mismatch
samples at tt (spur, tt), against -74.6 dBc before.

3.11 Hot-corner runs with the varactor
--------------------------------------

Every deck of spur, loop_ac and ripple that contains el_vco now holds the
five well diodes at 27 C before its analysis, as the VCO benches do, and
those benches run at ss_hot. The powerup bench now carries el_vco in place
of its 2.1 pF stand-in, held disabled in band 0 with the same lines, because
a running tank would make the 3 us run as long as the lock run.

3.12 Bench cells from the signoff netlist
-----------------------------------------

spur, noise and loop_ac now take every cell from $SIGNOFF_NETLIST and fail
when one is missing, so an extracted detector or converter is the one
simulated. The first noise run failed this way, because its K_PD runs use
the converters, and el_c2c was added to its cell list.

3.13 Ripple with and without the auxiliary path
-----------------------------------------------

The ripple record runs the spur circuit twice, once as built and once with the
detector's ref Q and div Q inputs (both polarities) tied high by a bench
source, so the auxiliary path splits its current evenly into both loads and
only the main path steers. Each case gets its own phase search. The table
below gives the peak Vctrl components at tt (ripple, tt, through
``signoff sim benches/records.toml ripple --corner tt``).

.. list-table::
   :header-rows: 1

   * - Case
     - Locked phase
     - A_1
     - A_2
     - A_3
     - Spur
   * - Both paths
     - 91.8 deg
     - 0.0058 mV
     - 0.0029 mV
     - 0.0058 mV
     - -119.1 dBc
   * - Main path alone
     - 90.4 deg
     - 0.072 mV
     - 8.47 mV
     - 0.034 mV
     - -61.9 dBc

The auxiliary path lowers the component at 2fref by 69 dB.

3.14 Loop gain over the lock range
----------------------------------

loop_ac now finds every point where the loop can settle (every target from
2.32 to 2.48 GHz in 10 MHz steps, every band the search can end on, and the
Vctrl where that band meets the target) and judges the margin and crossover
at the lowest and the highest Kvco among them. Three design attempts were
run. The table below gives the worst margin and crossover of each attempt at
each corner (loop_ac; a dash marks a corner not run for that attempt).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - A: one varactor group, 40 MHz accept window, hold at vdd/2
     - 50.0 deg, 5.37 MHz
     - \-
     - \-
     - \-
   * - B: staggered varactor groups, nearest band, hold at vdd/2
     - 50.6 deg, 10.5 MHz
     - 52.0 deg, 7.64 MHz
     - 50.6 deg, 5.29 MHz
     - 46.6 deg, 12.8 MHz
   * - C (applied): B with the nearer-band search, hold at 0.4 vdd, drawn
       detector and converters
     - 50.3 deg, 9.84 MHz
     - 51.2 deg, 6.01 MHz
     - 50.7 deg, 5.30 MHz
     - 47.2 deg, 11.5 MHz

Attempt C holds both rows at tt. The crossover misses at the slow corners,
where the low-Kvco point sits at 0.18 to 0.22 V (90 to 103 MHz/V), and the
margin misses at ff_cold, where the points above about 120 MHz/V cross over
above 13 MHz. Kvco now spreads 1.3 to 1.9 times over each corner's operating points,
but K_PD spreads from 400 uA/rad at the slow corners to 895 uA/rad at
ff_cold, and K_PD times R1 1.9 times. The filter leaves a window of about 1.4
times between 8 MHz and the 50 degree margin, so no choice of R1 and C1
holds both rows. The detector's rppd tail sets its current from vdd less a
switch threshold, so the detector gain follows process and supply. A tail
current from the OTA's constant-gm reference is the next change, and it
needs the detector redrawn. Both rows stand in the pending list with the
figures of attempt C.

3.15 False operating point of the open-loop servo
-------------------------------------------------

At ff_cold the open-loop deck at the high-Kvco point (band 4, 0.64 V)
converged to pd_p at -1.28 V, vf at 2.58 V and a servo current of 0.19 A,
and the detector's output impedance read 23 ohm instead of about 1 kohm.
The bench servo that holds vf at its target is now limited to 100 uA with a
tanh, which gives vf within 0.2 mV of the target and the detector near
0.88 V (scratch operating point of the same deck).

3.16 Highest Kvco was not the worst spur
----------------------------------------

The spur bench was first moved to the operating point of highest Kvco, band
6 at 2.48 GHz and 0.332 V at tt, and gave -91.84 dBc against -90.24 dBc at
the earlier point, band 4 at 0.6 V (scratch run of the spur bench, and the
CI run). A_1 fell from 0.139 to 0.117 mV. The detector current at fref moved
by 6%, but the varactor load at fref is 2.60 pF at the first point against
2.32 pF at the second, and the filter impedance fell by 11%. The bench now
takes the point of largest Kvco times the filter impedance at fref with the
tuning load measured at each candidate, which is band 4 at 2.40 GHz at tt
(spur, tt). The three AC runs of the tuning port take about a second.

3.17 Mismatch spur set by the detector's own offsets
----------------------------------------------------

The model's spur from the converters' measured duty and quadrature errors,
with the path gain and skew taken from the OTA current at 2fref, was 18.0 dB
low to 1.7 dB high against the transistor spur over the 12 mismatch samples
at tt (spur, tt, 12 samples). The converters' duty errors reached 0.25%,
while the current at fref called for -0.36 to 0.36% more duty at the
detector.
Each Gilbert cell switches div on one upper pair while ref is high and on
the other while ref is low, so the offset between those pairs moves the two
div edges apart as the detector sees them. The lower pairs' offsets give
fref current in the same two phases. The model now carries a
detector-referred duty of div I and div Q, taken per sample from the OTA
current at fref, and its Monte-Carlo draws them with their measured spread.
The spur still meets -60 dBc in every sample, so the detector is unchanged.

3.18 OTA roll-off missing from the spur model
---------------------------------------------

With the detector pole alone between the detector current and the filter,
the model put A_2 at 0.97 mV with the ref Q source 2 degrees late, against
0.216 mV on the transistors (make spur-quad, spur, tt). The OTA passes
0.36, 0.11 and 0.05 of its low-frequency current at 300, 600 and 900 MHz,
against 0.68, 0.44 and 0.32 for the detector pole (short-circuit AC of the
loop_ac bench, tt). The model now takes the detector and OTA response from
that AC run, which the lock and loop_ac benches already share, and gives
0.220 mV. The first transistor run with the skew also missed it in the phase
search, which ran without the skew and left the ripple run 1 degree off
lock. The search decks now carry the skew too.

4. Whole loop
=============

4.1 A clock through the bridge counted twice
--------------------------------------------

The first lock run asserted LOCK 57 ns after enable, before the search could
have decided. The ADC bridges had two thresholds, an input between them reads
as X, and Icarus counts both 0 to X and X to 1 as rising edges, so the logic
ran at twice the reference rate. The bridges now have one threshold at vdd/2.

4.2 Restart phase off by 35 degrees
-----------------------------------

With the release retimed on the ref I converter edge, the first div I edge
came at 85 degrees but the following ones at 122 to 126 degrees, because the
first edge after a restart comes early from a stage that briefly runs on its
own. The OTA saturated at once and Vctrl rose to 1.254 V (lock, tt). Stage 1
now takes the tank inverted, which moves the settled edge half a VCO cycle
(about 23 degrees at the reference) earlier (scratch run of the divider chain
with the four clock polarities). The lock bench prints the phase of the third
div I edge after release.

4.3 Lock run CPU time
---------------------

The first lock run took 35 CPU minutes at tt with the reltol of 1e-4 that the
other benches use. A 20 ns profile showed 2.2 ms per Newton iteration over
about 230 PSP devices and twice the time points of a run at ngspice's own
reltol of 1e-3. The lock deck sets reltol = 1e-3 and runs in about 16 CPU
minutes at tt.

4.4 Start band from the kick's chatter
--------------------------------------

At ss_cold and ss_hot the lock bench's VCO runs read band frequencies of 3 to
107 GHz and chose start band 0 (lock, ss_cold). Its measures counted zero
crossings from the start of the run, where the kick leaves the tank at tens of
microvolts and the differential signal chatters about zero. The measures now
start once the tank has grown to 100 mV, and time 20 cycles from there.

4.5 Beat edges unevenly spaced at the slow corners
--------------------------------------------------

At ss_hot the search accepted a band 47 MHz below 2.40 GHz and the loop did not
lock (lock, ss_hot). A scratch transient of the converters and detector with
the divider 5.875 MHz slow gave beat edge gaps of 12.7, 8.3, 12.7 and 17.3
reference cycles, because both Schmitt comparators tripped at about 0.41 of
the average's swing instead of its midline and ran at 59% duty cycle. The
17.3-cycle gap let the 15 quiet cycles of the search pass. The fix is in 4.7.

4.6 Release phase later at the slow corners
-------------------------------------------

The settled div I edge after the restart came at 100 degrees at tt, 129 degrees
at ss_hot and 156 degrees at ss_cold (lock). At ss_cold the kit flip-flop's
clock-to-output delay is 0.32 ns and the first divider edge follows the
release by 1.13 ns, against about 0.15 ns and 0.6 ns at tt. The restart is
fixed to one reference edge, so its phase follows the divider delay over the
corners. It is recorded here and stands in the pending list with the
excursion of Vctrl that it causes.

4.7 Beat comparators symmetric about the midline
------------------------------------------------

Each beat now also builds the XNOR average from a second set of pass gates
with the div pair swapped, on matched rppd and cap_cmim, so the XOR and XNOR
averages cross at exactly vdd/2. Each average drives an inverter whose trip
point V_M is 0.30 to 0.37 vdd over the corners, and a latch of two NOR2 is set
by the XNOR side and reset by the XOR side. The beat rises at vdd - V_M and
falls at V_M, symmetric about vdd/2 whatever V_M is, with at least 0.26 vdd of
hysteresis. At a 47 MHz error the edge gaps are now 12.71 to 12.84 cycles and
the duty error at most 0.12% at every corner (beats). Each div converter output
gains about 7 fF of load.

4.8 Kit inverter wired with its pins swapped
--------------------------------------------

The first beat bench read BEATF at 0.55 V when set. The benches had
instantiated sg13g2_inv_1 as (A Y VDD VSS), while the kit's order is
(Y A VDD VSS), so the load inverter drove the beat output from a floating
input and fought the comparator. The beat loads of every bench now follow the
kit's order.

4.9 Vctrl above 1.2 V at ff_cold
--------------------------------

The search accepted any band within about 40 MHz of the target, the filter
was held at vdd/2 and the OTA's output limit adds I_max times R1 (about
0.33 V) while the loop pulls in. At ff_cold the lock run accepted band 2,
19 MHz below 2.40 GHz, where Kvco is lowest, and Vctrl reached 1.280 V
(lock, ff_cold). The model, given one Kvco, read at most 1.101 V at tt
although the transistors had passed 1.2 V on a channel inside its sweep.

The model now takes the measured band curves (the bands deck, rerun in the
model bench at the same corner) in place of one Kvco, and sweeps the release
phase from 60 to 150 degrees. With the old search its sweep read 1.542 V at
tt and 1.644 V at ff_cold. Two changes were swept at every corner and both
were applied:

* The search keeps the nearer of the two bands around the target. The edge
  gap of the beats gives the error of a band (600 MHz over the gap in
  reference cycles at 300 MHz). A band with a gap of 24 cycles or more is
  accepted. A band with a gap of 19 cycles or less is more than half the
  largest band step (65 MHz) off, so the next band towards the target is
  taken at once. Between the two the next band is probed and the one with
  the longer gap is kept.
* The hold divider of el_ota sits at 0.4 vdd. Kvco at tt falls from 144 to
  64 MHz/V between 0.2 and 1.0 V, so a pull up costs about twice the voltage
  of a pull down, and the nearest band at 0.4 vdd needs 0.33 to 0.67 V at
  2.32, 2.40 and 2.48 GHz over the corners (bands, 2 ps runs).

The table below gives the model's Vctrl range over every start band, the
three targets and every release phase (model, schematic block runs).

.. list-table::
   :header-rows: 1

   * - Search and hold
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Within 40 MHz, vdd/2 (before)
     - 0.164 to 1.542 V
     - 0.186 to 1.335 V
     - 0.162 to 1.363 V
     - 0.169 to 1.644 V
   * - Within 40 MHz, 0.4 vdd
     - 0.021 to 1.078 V
     - 0.035 to 0.946 V
     - 0.011 to 1.020 V
     - 0.035 to 1.445 V
   * - Nearer band, vdd/2
     - 0.164 to 1.401 V
     - 0.186 to 0.956 V
     - 0.162 to 1.034 V
     - 0.229 to 1.409 V
   * - Nearer band, 0.45 vdd
     - 0.148 to 1.091 V
     - 0.183 to 0.945 V
     - 0.144 to 1.021 V
     - 0.164 to 1.119 V
   * - Nearer band, 0.4 vdd (applied)
     - 0.119 to 1.078 V
     - 0.160 to 0.946 V
     - 0.117 to 1.020 V
     - 0.140 to 1.097 V
   * - Nearer band, 0.35 vdd
     - 0.012 to 0.882 V
     - 0.046 to 0.734 V
     - 0.006 to 0.800 V
     - 0.103 to 1.087 V

The nearer-band rows come from a first cut of the rule that probed every
band between 20 and 40 MHz. The applied rule (4.11) gives the same extremes
at every corner (model at each corner). The highest point in each row
comes from a release at 150 degrees and the lowest from 60 degrees. The
transistor runs released at 88 to 156 degrees (4.13). The release at
ss_cold lies beyond the sweep, so the model was also run there with every
start band and target at 165 and 180 degrees, and read 0.994 and 1.038 V
(1.077 and 1.128 V at ss_hot).

4.10 Search record counted the start-band load
-----------------------------------------------

At ss_cold the first clock edge that loads start_band into the band
register came 4 cycles after enable, and the lock bench counted that load
as a band step. Its frequency window was then empty and the bench stopped
with "only 0 rising edges to time" after a good lock (lock, ss_cold). The
search record now counts band changes only after the first decision.

4.11 Settling missed at tt with a probe
---------------------------------------

In the first lock run with the nearer-band search at tt, band 4 ran 33 MHz
slow in the lock run's VCO, the search probed band 5, kept it and asserted
LOCK at 0.322 us. Vctrl then fell 0.145 V to 0.335 V, and the tail that the
varactor gates' relaxation leaves (about 0.14 of the step, 90 to 150 ns)
was still 2.75 mV off at 0.6 us against 2 mV (lock, tt). A band more than
half the largest band step off cannot be the nearer one, so the search now
takes the next band without a window of its own when the gap is 19 cycles
or less (31.6 MHz), and restarts the divider on the same edge. Every step
that ends the search (this one, a step back from a probe and a reversal)
restarts at once.

4.12 Jumped band too brief to time
----------------------------------

The first lock run at tt with the jump locked correctly, but the search
record then held a band for less than two cycles before the restart and
the bench stopped on an empty frequency window. Bands held for less than
8 reference cycles are now left out of the record's band frequencies.

4.13 Lock runs with the nearer-band search
------------------------------------------

The table below gives the lock runs at 2.40 GHz from one band below the
nearest (lock, schematic, with the single varactor group that 1.10 replaced; the
present design's full run is in 4.16). Attempt 1 is the nearer-band search with a probe
for every band between 25 and 40 MHz and the hold at 0.4 vdd, and attempt 2
adds the jump of 4.11. The paths at ss_cold, ss_hot and ff_cold hold no
band between 25 and 40 MHz, so the jump cannot act there and attempt 1
stands for both.

.. list-table::
   :header-rows: 1

   * - Corner, attempt
     - Bands
     - LOCK
     - Vctrl at 0.6 us
     - Vctrl range
     - Release
   * - tt, 1
     - 3, 4, 5
     - 0.322 us
     - 2.75 mV
     - 0.231 to 0.737 V
     - 95 deg
   * - tt, 2
     - 3, 4, 5
     - 0.236 us
     - 0.70 mV
     - 0.241 to 0.648 V
     - 88 deg
   * - ss_cold, 1
     - 5, 6
     - 0.223 us
     - 1.28 mV
     - 0.336 to 0.832 V
     - 156 deg
   * - ss_hot, 1
     - 5, 6
     - 0.219 us
     - 0.52 mV
     - 0.372 to 0.825 V
     - 133 deg
   * - ff_cold, 1
     - 2, 3
     - 0.229 us
     - 0.70 mV
     - 0.436 to 0.823 V
     - 93 deg

The lock bench at ff_cold took 42 CPU minutes on a loaded machine, model
runs included, so its limit was raised to 90 minutes. With the drawn detector
and converters it took 81 CPU minutes in the full run, and the limit is now
150 minutes.

4.14 Lock at the ends of the target range
-----------------------------------------

``make lock-range`` runs the lock bench at 2.32 and 2.48 GHz at tt with the
reference at one eighth of the target (``signoff sim benches/records.toml
lock_232 lock_248 --corner tt``). The model is started from each run's own
start band, start phase and release phase, with the band frequencies moved
by the offset that the run's own bands showed. The table below gives both
(schematic with the single varactor group, and model, tt). These records
were not rerun on the staggered varactors.

.. list-table::
   :header-rows: 1

   * - Target
     - Bands
     - LOCK
     - Release
     - Vctrl range, transistors
     - Vctrl range, model
     - Settled, transistors
     - Settled, model
   * - 2.32 GHz
     - 2, 3
     - 0.254 us
     - 102 deg
     - 0.445 to 0.840 V
     - 0.480 to 0.669 V
     - 0.446 us
     - 0.293 us
   * - 2.40 GHz
     - 3, 4, 5
     - 0.236 us
     - 88 deg
     - 0.241 to 0.648 V
     - 0.265 to 0.480 V
     - 0.544 us
     - 0.487 us
   * - 2.48 GHz
     - 5, 6
     - 0.206 us
     - 87 deg
     - 0.437 to 0.661 V
     - 0.439 to 0.480 V
     - 0.375 us
     - 0.255 us

The model stays inside the transistors' range at all three targets. Its
overshoot above the final Vctrl is smaller by up to 0.17 V, and it settles
0.06 to 0.15 us early, so the model's margins to 0.1 and 1.1 V are not a
bound on the transistors.


4.15 Co-simulation from a path with capitals
--------------------------------------------

ngspice lowercases its model cards, so a d_cosim card that named the compiled
logic by its absolute path failed in any checkout whose path held a capital
letter. Icarus could not open the file, the shim reported mismatched input
counts, and the run either hung after the operating point or ran with dead
logic until LOCK failed to rise. The lock bench now copies the logic into the
run folder and names it there. It runs ngspice line-buffered and stops the
run as soon as the shim's messages appear. tests/test_cosim.py runs the logic
from a folder with capitals and checks the band it loads, and stops a run
whose logic cannot load.

4.16 Settling and model agreement in the full run
-------------------------------------------------

With the staggered varactors, the drawn detector and converters and the
nearer-band search, the full sign-off run locked at every corner (LOCK at
0.219 to 0.249 us, Vctrl from 0.17 to 0.83 V). Two figures missed. At ss_cold
the cycle mean of Vctrl was 2.10 mV off its final value at 0.6 us against
2 mV. The varactor gates relax with about 115 ns after the pull-in, and each
group's gates follow a fast Vctrl step by about 0.18 of it, so the tail of
the pull-in is slower than the loop. At ff_cold the model settled at
0.363 us against 0.271 us on the transistors, an error of 34% against 20%.
Both stand in the pending list with these figures. A varactor coupling
capacitor larger against the varactor, or a shorter gate bias time constant,
shrinks the tail, and the model's gate relaxation is to be checked against
the ff_cold run.

4.17 CPU time of the sign-off run
---------------------------------

The full sign-off run took 524 CPU minutes, against 200 for a 2-core machine
to finish CI inside 120 minutes. Most of it went to the lock runs and to
block runs that several benches repeated at each corner. Five changes were
made.

ngspice 45 is built with KLU but solves with Sparse 1.3 unless an option
selects KLU. The sign-off options now do. A 60 ns slice of the tt lock deck
took the same 25,401 Newton iterations with either solver, and its factor
time fell from 40 s to 5.4 s (scratch runs of the lock deck, 146 s against
100 s in all). The noise decks select Sparse again, because .noise does not
run under KLU. The lock deck's operating point failed at ss_cold under KLU
(singular matrix, then "Transient op failed, timestep too small"), where
Sparse had reached it through the transient homotopy. With rshunt=1e12 in
the lock deck, a 1 Tohm shunt at every node that moves no node by more than
a picoampere's worth, dynamic gmin stepping converges at once.

With any XSPICE device in the circuit, ngspice lowers trtol from 7 to 1 for
the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). The lock
deck restores 7 with ``set xtrtol=7``. The logic samples its inputs only at
clock edges, well away from the beat edges it reads. The time step is held
near the 10 ps maximum either way, and trtol 7 takes about 11% fewer Newton
iterations.

The bands, lock, model, loop_ac, noise, spur and ota_limit benches ran the
same band curve, detector, small-signal and filter decks at each corner.
Bench.run now keys every deck by its text with the contents of its included
files, and a bench that meets a deck already run in the same sign-off run
copies that run's log and output files (its shared_runs.txt names the
source). The store lies in the run's own folder, which signoff empties first,
and a mismatch sample or a planted fault changes the header or the cells, so
neither is ever shared. loop_ac and model run together at tt shared 14 decks
and took 211 CPU seconds, against 176 and about 280 apart.

KLU also failed the el_qxor configuration's own phase bench at ss_cold, where
the operating point needed source stepping, so the drawn cells' own
configurations keep Sparse. The spur bench now lists the same six cells as
the model, to share its detector runs, and the longer cells file draws the
mismatch samples in another order. The 12 samples at tt therefore changed,
and the worst moved from -73.7 to -73.0 dBc (spur, CI run, extracted
detector, converters and OTA).

The planted OTA fault ran the whole model bench at every corner for the one
row it must fail. proportional_step now comes from the short ota_limit bench,
which runs the two limited-detector runs and the filter run that the model
also uses. The bands bench goes through the shared runs as well.

The CI run on a clean clone, pinned to two cores, took 98 minutes and 195
CPU minutes in all, with 25 to 29 CPU minutes a lock run including the
shared block runs (escort-lock README, section 5, at the time). The lock run at tt,
alone on the machine, gave the figures in the following table (lock, schematic OTA with extracted detector and converters). The
search path and the release phase move a little with the solver, and every
row is met in both runs.

.. list-table::
   :header-rows: 1

   * - Solver, trtol
     - CPU
     - LOCK
     - Settle at 0.6 us
     - Vctrl range
     - Model error
   * - KLU, 1
     - 21.7 min
     - 0.233 us
     - 1.56 mV
     - 0.172 to 0.583 V
     - 16.9%
   * - KLU, 7
     - 18.0 min
     - 0.229 us
     - 1.06 mV
     - 0.195 to 0.653 V
     - 4.4%

4.18 LOCK before the loop had settled
-------------------------------------

LOCK rose with ota_en as the search ended, 0.229 us after enable at tt,
while the reference-cycle mean of Vctrl came within 2 mV of its final value
only at 0.551 us (lock, tt, KLU and trtol 7 in 4.17). LOCK therefore said
nothing about the loop, and a target outside the bands asserted it as well.
The logic now closes the loop with ota_en and asserts LOCK from the beats
alone. Every beat edge restarts a count of quiet reference cycles, and LOCK
rises when the count reaches 100. Two beat edges under 15 cycles apart while
locked are a cycle slip and deassert LOCK, which returns after another 100
quiet cycles. This is the closeness at which the search steps the band. A
search that ends on band 0 or band 7 on a gap under 24 cycles, which wants a
band past the last one, sets at_limit and leaves LOCK low.

The count comes from the model at tt. Closed within 30 degrees of its locked
phase at 2.40 GHz, its Vctrl settles within 2 mV 52 to 99 cycles after
ota_en for release phases of 60 to 150 degrees (88 at 90 degrees), and 43
to 111 cycles over 2.32 to 2.48 GHz. 100 cycles put LOCK after the settling
of the lock run's case, and a search that closes the loop by cycle 79 still
gives LOCK by 0.6 us. The
lock runs of the full sign-off run closed the loop after 66 to 75 cycles
at every corner. The model's sweep from every start band gives the same
0.757 us at tt as before with no unlocked case, because it times the
settling, not LOCK (model at tt, on the parameters of a model run at tt).

The lock bench now saves ota_en and at_limit, takes the end of the search
from ota_en and keeps lock_time_us from LOCK. It prints
lock_after_settled_us, LOCK less the settling time, and at_limit at the end
of the run. The rerun at tt gave the figures in the following table (lock,
tt, run logic_lock_tt), against the run of 4.17.

.. list-table::
   :header-rows: 1

   * - Figure
     - LOCK with ota_en
     - LOCK on quiet beats
   * - search_time_us (enable to ota_en)
     - 0.229
     - 0.229
   * - lock_time_us
     - 0.229
     - 0.586
   * - settled_from_enable_us
     - 0.551
     - 0.551
   * - lock_after_settled_us
     -
     - 0.035
   * - vctrl_settle_mv
     - 1.06
     - 1.29
   * - Vctrl range
     - 0.195 to 0.653 V
     - 0.195 to 0.653 V
   * - model_error_pct
     - 4.4
     - 4.4

The search, the restart and Vctrl followed the same path. LOCK came 107
cycles after ota_en, so the pull-in still gave beat edges for a few cycles
after the loop closed, and LOCK rose 35 ns after the settling and 14 ns
before the 0.6 us limit. vctrl_settle_mv moved from 1.06 to 1.29 mV with the
same trajectory. Its worst cycle is the first one of the window, on a tail
that falls by about 0.08 mV a cycle, and the two solver settings of 4.17
moved it by 0.5 mV, so the change is taken as the run's numerical spread
at reltol 1e-3. The cause was not traced further.

At the slow corners the search closed the loop up to 6 cycles later and the
release phase lay up to 69 degrees off the locked phase (4.6), so the
pull-in can give beat edges for longer than at tt. lock_time_us has not been
rerun there with this logic and is kept in the pending list until it is.

4.19 Model beats cross the locked phase
---------------------------------------

In the model the locked phase of 90 degrees lies exactly on a BEATQ edge,
and its beats switch without hysteresis. The pull-in rings through that
edge for up to 50 cycles, so the model's LOCK comes 110 to 156 cycles after
ota_en against the 100 of a quiet loop (model at tt, 2.32 to 2.48 GHz). The
beat comparators hold at least 0.26 vdd of hysteresis (4.7), so a phase that
rings by a few degrees about the locked point crosses neither threshold. The
model's LOCK time is used by no row, and the gap stands with the model's
missing beat delay and hysteresis, a listed miss in the model's tests.

4.20 A run with an unloadable logic file hung
---------------------------------------------

The co-simulation test that loads a file holding no compiled design ran
for ten minutes until killed. Icarus 13 reports such a file only as
"el_search.vvp:1: syntax error", which the lock bench's list of shim
failures did not hold, so the run neither failed nor ended. The list now
holds that message as well, and the test stops the run at once.

4.21 Testbench slip too fast to test the rule
---------------------------------------------

The testbench's first slip case forced a 200 MHz error, whose beat edges
came about 4 cycles apart, so a logic that counted a slip only under 3
cycles still passed. The case now forces 60 MHz, with edges 10 cycles
apart. In the same way, targets far outside the bands never let the beats
fall quiet, so the at_limit hold on LOCK went untested. Targets 30 MHz below
band 0 and 37 MHz above band 7, which the loop pulls in, now check it.

4.22 LOCK too late at the slow corners
--------------------------------------

With a quiet count of 100 cycles LOCK came at 0.586 us at tt, and the slow
corners close the loop up to 6 cycles later, so LOCK would have passed
0.6 us there. The model puts the last beat edge at most 56 cycles after the
loop closes over every start band, target, release phase and corner (model
on the parameters of the model runs at each corner), and the lock runs close
the loop by cycle 75. The count is now 48 cycles, which gives LOCK by cycle
179 even on the model's bound. The lock runs at every corner, with the drawn
detector, converters and OTA, gave the figures in the following table (lock,
quiet count 48).

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop closed
     - LOCK
     - Settled
     - Settle at 0.6 us
     - Vctrl range
     - Model error
   * - tt
     - 0.239 us
     - 0.423 us
     - 0.558 us
     - 1.16 mV
     - 0.196 to 0.646 V
     - 4.4%
   * - ss_cold
     - 0.236 us
     - 0.506 us
     - 0.564 us
     - 1.23 mV
     - 0.261 to 0.802 V
     - 10.4%
   * - ss_hot
     - 0.243 us
     - 0.443 us
     - 0.558 us
     - 1.29 mV
     - 0.228 to 0.816 V
     - 5.8%
   * - ff_cold
     - 0.236 us
     - 0.416 us
     - 0.395 us
     - 0.07 mV
     - 0.492 to 0.982 V
     - 17.2%

LOCK comes before the 2 mV settling at three corners, which the lock row
allows, because it asks for the settling by 0.6 us. At ss_cold the release
phase of 166 degrees leaves the longest pull-in, and its beats stayed active
for about 33 cycles after the loop closed. lock_settle and model_agreement,
which missed at ss_cold and ff_cold in the earlier full run, are met at every
corner in these runs, with the same search paths and the solver settings of
4.17.

4.23 Silent beats at the largest error from reset
-------------------------------------------------

A start band far from the target gives a reference beat that the beat
averages cannot follow. The beats bench was run at larger VCO errors with
the drawn converters and detector (``make beats-far`` for 400 MHz at every
corner, and the same bench at 100, 200 and 300 MHz at tt and ss_hot). The
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - VCO error
     - tt
     - ss_hot
     - ss_cold, ff_cold
   * - 100 MHz
     - edges 5.7 to 6.3 cycles apart
     - 5.5 to 6.5 cycles
     - not run
   * - 200 MHz
     - 2.6 to 3.4 cycles
     - 2.4 to 3.6 cycles
     - not run
   * - 300 MHz
     - 1.4 to 2.6 cycles
     - no edge
     - not run
   * - 400 MHz
     - no edge
     - no edge
     - no edge

Every run that gave edges gave the right sense. Above about 250 MHz the
comparators stay still at the slow corners, so a band that far off reads as
quiet and would be accepted. Band 0 lies about 390 MHz below a 2.48 GHz
target at the slow corners, so start bands more than four bands from the
target are not covered, although the model's sweep from every start band
assumes beats at any error. The lock row starts one band away and is not
affected. A shorter averaging time in the beat path, or a start band held
within four bands of the target, is the fix, and the case stays in the
pending list.

4.24 Model beats a quarter cycle off the circuit
------------------------------------------------

The model's beats switched at ideal phases, with BEATF high for a div I lag
of 0 to 0.5 cycles and BEATQ for -0.25 to 0.25. In el_qxor the F average is
ref I XOR div I with ref Q XOR div Q, high for a lag of 0.25 to 0.75, and
the Q average ref I XOR div Q with ref Q XOR div I inverted, high for 0 to
0.5. The model was therefore a quarter cycle early. The search's sense rule
held, but in lock BEATQ rested on an edge in the model (4.19), while in the
circuit BEATQ rests high and the F average sits at the midline between its
two thresholds, as the spur bench's ripple runs show.

The model now filters the two XOR waveforms of each beat through one pole and
latches each beat at two thresholds. A short run of the drawn converters and
detector, in the model's parameter extraction, holds div I a quarter cycle
behind ref I, steps it to half a cycle and then lets it drift one cycle at the
47 MHz error of the beats bench. The time constant comes from the relaxation
after the step, and each threshold is the XOR duty at the lag one time
constant before its beat edge in the drift. The figures at tt are given in
the following table (beat path run at tt, extracted el_c2c and el_qxor, 37
CPU seconds).

.. list-table::
   :header-rows: 1

   * - Beat
     - Time constant
     - Rising at duty
     - Falling at duty
   * - BEATF
     - 5.61 ns
     - 0.767
     - 0.243
   * - BEATQ
     - 6.24 ns
     - 0.763
     - 0.245

A first attempt took the thresholds from the averages' voltages at four
static phases, which gave 0.85 and 0.17 of the swing. That model came 1.5 to
2.2 cycles late against the beats bench at tt, because the converters and
pass gates shorten the narrow XOR pulses near a duty of 0 or 1 and the XNOR
average is not the exact complement of the XOR average there. The duty
thresholds from the drift fold that in. With them the model's edges lie
within 0.4 cycles of the beats bench at 47 MHz, slow and fast, and its gaps
at 100 and 200 MHz are 5.8 to 6.2 and 2.8 to 3.3 cycles against 5.7 to 6.3
and 2.6 to 3.4 on the transistors (beats, tt, CI run). The model falls
silent between 250 and 300 MHz, a little below the transistors at tt (4.23).

With the beat path the model's sweep at tt loses every start from band 0 at
2.48 GHz, which the search accepts on silent beats, and search_time_us
becomes 2.6 us, the length of the run, with Vctrl up to 1.28 V (model
bench at tt with the beat path). At ss_hot (time constants 7.05 and 7.81 ns,
thresholds 0.78 and 0.23) every start from bands 0 to 3 that lies four or
more bands from the target fails, and Vctrl reaches 1.60 V (model bench at
ss_hot). Restricted to the band nearest the target in the typical band table
and its two neighbours, the sweep settles by 0.607 us at tt and 0.803 us at
ss_hot with no unlocked case. The largest gap between
consecutive beat edges after the loop closes is 4 cycles at tt over the
restricted starts, and the last edge comes at most 6 cycles (tt) and 7
cycles (ss_hot) after the loop closes, well under the quiet count of 48
cycles. The replay of the recorded tt search still misses by 4 to 10 cycles
and stays a listed miss.

The restriction is now the datasheet's start band rule, and the model bench
judges only the allowed starts. With it the sweep settles by 0.607, 0.753,
0.803 and 0.583 us at tt, ss_cold, ss_hot and ff_cold with no unlocked case,
Vctrl stays within -0.003 to 1.046 V, and the last beat edge comes at most 9
cycles after the loop closes (model bench at every corner, run model4 of the
model with the beat path, schematic VCO and dividers, drawn detector,
converters and OTA). Without the rule 7 to 56 cases per corner stay
unlocked. The beats bench at a 200 MHz error, the largest error the rule
leaves at the first decision with some margin, gave edges 2.4 to 3.6 cycles
apart with the right sense at every corner (make beats-far).

4.25 Model LOCK under the BEATQ rule
------------------------------------

With LOCK taken from BEATQ held high, the model's sweep from every start
band left 94 of its 168 cases at tt without LOCK, and search_from_reset read
2.6 us, the length of the run (model, tt, run model_tt of the lock status
change). The model's beat functions name the two beats the other way round,
so the beat that the model passes as BEATQ is the one that sits at its
threshold in lock, and LOCK rose only for the release phases whose pull-in
left that level high. The same sweep with the beats named as in the
detector, from a scratch script on the parameters of that run, gave no
unlocked case and 0.757 us, the figure of the CI run. The fix is the
correction of the model's beat names and beat path (4.24). With both
changes the model bench settles by 0.607 to 0.803 us over the corners under
the start band rule (run model4, 4.24).

4.26 LOCK before the 2 mV settling
----------------------------------

With LOCK taken from BEATQ held high, the lock run at tt gave LOCK at
0.423 us and the 2 mV settling of Vctrl's reference-cycle mean at 0.558 us,
so LOCK came 0.135 us before the loop had settled (lock, tt, run lock_tt of
the lock status change). The divider restart put div I 91 degrees behind
ref I, within a few degrees of its locked phase, and the only beat edge
after the loop closed was BEATQ rising 3.9 cycles later. At LOCK the mean
of Vctrl was still 8.9 mV below its final value. The OTA current that
charges C1 along that tail needs a phase error of well under one degree,
against the quarter cycle between BEATQ and its thresholds, so the beats
cannot see it. The count of 48 cycles then expires 55 cycles after ota_en.
A count long enough to cover the settling (about 96 cycles at tt) would
take LOCK past 0.6 us at the slow corners (4.22). Telling the tail from lock needs a phase window
much narrower than the beats give, for example a comparator on the BEATF
average near its threshold, which is a change of the detector. The lock row
asks for the settling by 0.6 us and is met, and the case stays in the
pending list.

4.27 Lock records at the ends of the range and with a late restart
------------------------------------------------------------------

``make lock-range`` was run again with the drawn detector, converters and
OTA and with the model's beat path, and ``make lock-restart-record`` records
the lock at 2.40 GHz with the divider released a quarter period late. Both
used the logic before the fail output, whose LOCK rule is the one of
section 4.22, so their LOCK times are given only for reference. The model is
started from each run's own start band, start phase and release phase. The
results are given in the following table (lock bench, tt, records lock_232,
lock_248 and lock_restart, extracted detector, converters and OTA, and
model).

.. list-table::
   :header-rows: 1

   * - Run
     - Bands
     - Release
     - Vctrl range
     - Settled, transistors
     - Settled, model
     - Model error
   * - 2.32 GHz
     - 2, 3
     - 113 deg
     - 0.455 to 0.890 V
     - 0.412 us
     - 0.366 us
     - 11.2%
   * - 2.48 GHz
     - 5, 6
     - 119 deg
     - 0.384 to 0.886 V
     - 0.466 us
     - 0.423 us
     - 9.2%
   * - 2.40 GHz, late restart
     - 3 to 5
     - 181 deg
     - 0.106 to 0.977 V
     - 0.504 us
     - 0.570 us
     - 13.0%

The model agrees within the 20% of model_agreement at both ends of the
range and with the late restart. The late restart left the longest pull-in
of these runs, with two beat edges after the loop closed, the last 25
cycles after it, and LOCK at 0.493 us. Vctrl stayed within 0.1 to 1.0 V.

The first restart record delayed div_rst by a quarter period in the bench.
The release phase stayed at 91 degrees, because the kit flop beside the
divider re-times div_rst to the next ref I converter edge, which the delay
did not cross. The record now clocks that flop from the ref Q converter
output in a copy of the top level, which moves the release by 90 degrees.

4.28 CPU time over the budget after the lock status change
----------------------------------------------------------

The first CI run after the lock status change, the model's beat path and the
spur's new operating point took 204 CPU minutes on a clean clone on eight
cores, against 200. The lock runs had grown by 7.5 CPU minutes over the four
corners (cpu_s), of which about 4 came from the block runs ahead of the
transient, mostly the beat path run of the model's parameters, and about 4
from the transients themselves. Every mismatch sample of the spur bench
took three runs to find its locked phase, because it stepped from the
nominal detector gain, a secant over 20 degrees that is about 10% off the
slope near lock. A sample now replays the nominal search at the same point,
whose runs are shared, and steps with the slope of its last two points. A
run of the spur bench at tt with three samples gave the same spur figures
to 0.01 dB with two runs a sample (spur, tt, 3 samples), which saves about
35 CPU seconds a sample.

The next CI run on a clean clone, with that change and the model's wider
release sweep (4.29), took 218 CPU minutes. Its mismatch samples took 26.6
minutes against 30 before, but the lock runs took 117 CPU minutes against
105 with the same decks, and every other bench 5 to 20% longer than in the
run before, so the machine itself ran slower. CI stays over its aim of 200
CPU minutes and stands in the pending list. A third run, of the same
decks, took 210 CPU minutes with 110 in the lock runs, and a fourth 199.8.
The lock transient is the largest share (about 23 minutes a corner), and
its time step and the beat path run of the model's parameters are the
places left to cut.

4.29 Release phases past the model's sweep
------------------------------------------

The model swept release phases from 60 to 150 degrees, from an earlier
spread of 84 to 130 degrees, while the lock run at ss_cold released div I
166 degrees behind ref I and the late restart record 181 degrees. The sweep
now runs from 60 to 180 degrees. On the parameters of the first CI run after
the lock status change, the wider sweep settled by 0.62, 0.77, 0.82 and
0.63 us at tt, ss_cold, ss_hot and ff_cold, with Vctrl from -0.003 V (ss_hot)
to 1.133 V (ff_cold) and the last beat edge at most 14 cycles after the loop
closed (a scratch script on that run's model parameters). The lowest Vctrl
did not move.

5. Detector layout
==================

5.1 Metal area on narrow strips
-------------------------------

The first DRC run of el_qxor broke the Metal1 minimum area on the 0.3 um
device strips (M1.d) and the Metal3 and Metal4 minimum areas on the
capacitor via stacks (M3.d, M4.d). The strips got taller Metal1 pads and the
stacks 0.4 um Metal3 and Metal4 patches. A pin box wider than a one-stub
track broke Pin.f_M3 and is now exactly the via pad.

5.2 Input wiring moved the locked phase
---------------------------------------

With the input rows far apart and the spines on the far side, each input
wire carried 73 to 88 fF and the detector's zero-current phase sat 4.34
degrees from 90 at ss_hot, against 1.35 degrees on the schematic
(qxor_phase, ss_hot). A scratch run without wire capacitance gave 1.07
degrees. The three input rows were put side by side and every signal net got
its own spine beside its devices, which brought the inputs to 24 to 30 fF and
the offset to 2.02 degrees.

5.3 Unequal detector outputs
----------------------------

pd_p and pd_n carried 48 and 42 fF, with main_b coupling 4.96 fF into pd_p
and 2.61 fF into pd_n. A vss shield track on each outer side of the pair and
both plates of the load capacitor in one channel give 32.8 and 33.3 fF with
equal couplings.

5.4 Beat duty error from wiring
-------------------------------

The extracted beats read 1.28 to 1.48% duty error against 0.05% on the
schematic, and 0.037% without wire capacitance. The latch nets coupled into
the averages (avg_q to beatf 11 fF, avg_qx to reset_q 12 fF), and each XOR
node carried 30 to 48 fF. Shielded averages, spines kept away from the latch
and local spines bring the error to 0.4 to 1.0% (beats, every corner, largest
gap 13.27 cycles against 15). Local spines first left Metal3 notches (M3.b)
and short tracks under the minimum area, so tracks are now a full pad wide
with a minimum length.

6. OTA layout
=============

el_ota is drawn in rows, each in a guard ring of its own. A run named
``ota_imax, CORNER`` is ``signoff sim signoff/el_ota.toml ota_imax --corner
CORNER`` and simulates the extracted layout unless ``--schematic`` is named.

6.1 Wire load inside the drawn cell
-----------------------------------

The schematic held a 10 fF estimate of the route from the output devices to
the filter (cw_vf). An ideal capacitor inside a drawn cell fails LVS, so it
was taken out of the OTA schematic. The route lies outside el_ota and must be
carried by the level that places the OTA beside the filter.

6.2 Well enclosure of the guard rings
-------------------------------------

The first DRC run gave 12 errors of NW.e1 on the PMOS rows. Each ntap ring
lies inside ThickGateOx, where the kit asks for 0.62 um of NWell round an
ntap, and the ring wells had been drawn 0.5 um beyond the ring. The wells
now extend 0.7 um and the thick oxide 0.8 um beyond every ring.

6.3 Unequal input loading
-------------------------

With the tail track beside pd_p alone, the extracted pd_p carried 85.6 fF
and pd_n 70.0 fF, of which 59.0 and 44.2 fF were to tail. The input tracks
now sit between two vss shield tracks, as on the detector, which gives
88.3 and 81.3 fF with 43.6 and 43.2 fF to tail. The rest of the difference
is the pd_p stubs, which cross the pd_n track and one shield on their way
down.

6.4 Output limit of the drawn OTA
---------------------------------

The ota_imax bench drives the pair fully to one side with 0.4 V at 0.75 vdd,
holds vf at 0.4 vdd and multiplies the larger of the two limits by R1, an
rppd of the filter's size at the same corner. The following table gives the
extracted layout against the schematic (ota_imax, every corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sourced
     - Sunk
     - R1
     - Step, layout
     - Step, schematic
   * - tt
     - 224.8 uA
     - 201.3 uA
     - 1.528 kohm
     - 0.343 V
     - 0.344 V
   * - ss_cold
     - 153.7 uA
     - 136.9 uA
     - 1.663 kohm
     - 0.256 V
     - 0.253 V
   * - ss_hot
     - 199.4 uA
     - 179.4 uA
     - 1.693 kohm
     - 0.338 V
     - 0.340 V
   * - ff_cold
     - 243.8 uA
     - 214.9 uA
     - 1.368 kohm
     - 0.333 V
     - 0.330 V

The sourced limit is about 11% above the sunk one. At vf = 0.4 vdd the PMOS
output device of the mirror has about 2.8 V across it and the NMOS sink
about 0.5 V, so channel-length modulation favours the sourced side. The row's limit of 0.35 V is the bound on the proportional
step given in the architecture (loop behaviour at release), and tt leaves
7 mV of margin.

6.5 The drawn OTA in the core's benches
---------------------------------------

The 10 fF of 6.1 now sits on vf in el_top and in every bench deck that joins
the OTA to the filter (loop_ac, spur, powerup). The powerup bench read the
core current of each OTA copy from the named diode device, which the
extracted netlist no longer names. It now reads it from a replica of that
diode in the bench, held at the same source-gate voltage as the copy's
pbias node, and gave the same 15.58 uA at tt as the schematic probe
(powerup, tt, extracted el_qxor and el_ota).

6.6 Planted OTA fault hidden by the layout
------------------------------------------

The planted circuit fault that moved a figure of the model widened the OTA's
output mirror in its schematic. Once the core's benches simulate the
extracted OTA, a schematic patch no longer reaches the bench, and only LVS
would see it. The fault now lengthens R1 in the loop filter, which stays a
schematic, and doubles the proportional step (0.637 V at tt and 0.472 V at
ss_cold against 0.35 V, ota_limit on a patched copy).

7. Bench cost
=============

7.1 Runs copied between benches
-------------------------------

The run store of 4.17 let a bench copy another bench's run of the same deck,
and a mismatch sample of the spur bench took its band curves, detector gain,
loop AC, filter and part of its phase search from the nominal bench. In the
last CI run with the store the tt lock bench carried 7 runs for the others
and each spur sample copied 16. A figure then rested on a run that its own
bench had not made, and a stale or failed run in one bench could reach
another unseen. The store, its keys and the nominal-bench path of the spur
bench were removed. Every bench now runs each deck its figures rest on in
its own folder, and a mismatch sample runs its own decks at its own models.
Each simulator run's CPU time is appended to runs_cpu.txt in the run folder,
and benches/run_cost.py adds them up per bench for a sign-off run.

Without the store the benches that need block runs cost, at tt, 3.4 CPU
minutes (bands), 7.4 (loop_ac), 13.5 (model), 5.4 (noise), 2.1 (ota_limit)
and 13.0 (spur, and about as much again for each mismatch sample), against
about 1 minute each of their own with the store (scratch sign-off run of
those six benches at tt after the removal). The band curves (190 s), the
two detector gain runs (2 x 52 s), the two OTA limit runs (2 x 55 s), the
loop delay run (90 s), the beat path run (95 s) and the spur's phase search
and ripple runs (50 s each and 113 s) made up most of it.

7.2 Block run lengths
---------------------

The detector gain is taken from two OTA current runs at 80 and 100 degrees.
Within 10 degrees of lock the OTA current settles within three reference
periods, so each run settles for three periods and averages the fourth.
K_PD then agrees with the former seven-period runs within 0.1% at tt and
0.14% at ss_cold, and the zero-current phase within 0.02 degrees
(tests/cases/detector_gain.json). Settling for two periods read K_PD 0.74%
low at ss_cold.

The OTA limit runs, 70 degrees off lock, start from an operating point in
which pd_p and pd_n are held steered to the side of the run, and the hold is
released when the transient starts. From a balanced start, the diode load on
the cut-off side of the OTA (left above lock, right and mirror below) bleeds
its gate charge only through its own subthreshold current, so the limited
current approaches its end value as 1/t. After 24 periods it still rose by
up to 0.06 uA a period and was 0.25 to 0.43 uA short of the steered value
(scratch runs at tt). With the steered start the current is flat within
0.05 uA from the third period, so each run settles for three periods and
averages the fourth. I_max reads 1.0% higher at tt (213.1 against 210.9 uA)
and 1.3% higher at ss_cold (145.2 against 143.4 uA) than the former
seven-period runs, which had not settled, and the proportional step at tt
is 0.3255 V against 0.3222 V. Each run fell from about 50 to 31 CPU seconds
(tests/cases/ota_limit_check.json, ota_limit at tt and ss_cold). Runs within
45 degrees of lock keep the balanced start.

Each converter's AC-coupled inputs relax with their 17 ns bias time
constant (50 kohm on about 345 fF). The reference and divider squares of
drive_lines are held at their mean until 0.2 ns and then step by half their
swing at whatever phase the source has reached. This leaves a differential
offset on the coupled inputs of up to 2.75 mV, which decays with the
coupling and still moved the converter duty by 0.02% between the fifth and
ninth settling period (scratch 14-period ripple run at tt). A drive whose
squares leave the mean at the centre of a half period, where the coupled
input's droop crosses zero, brought the offset down to 0.18 mV, and the duty
then agreed within 0.004% for any settling from one to nine periods.

The spur's ripple run was not shortened with it, because its amplitudes are
limited by a second start transient. The mean OTA current into the filter
rises from about zero to 0.4 uA at tt and 0.86 uA at ss_cold over ten to
twelve periods with either drive, and the curvature of vctrl it leaves is not
removed by the linear drift of the fit. With the centred drive and four
settling periods, A_1 at tt moved by 1.4%. At ss_cold neither drive had
settled at ten periods. The present run reads -95.17 dBc, and the same run
read over later windows approaches -94.6 dBc and is still rising (scratch
runs at ss_cold). The ripple run keeps five settling and five averaged
periods, and the unsettled figure stands in the pending list
(spur_ripple_settling).

7.3 Spur bench decks
--------------------

Each spur run, and each mismatch sample at its own models, runs only the
decks its figures rest on: the band curves, the filter AC, the tuning-port AC
at each operating candidate, the short-circuit AC of the detector and OTA at
the spur point, a Kvco run, the phase search and the locked ripple run. The
detector gain runs and the loop delay and divider decks of loop_ac are not
run. A tt run fell from 724 to 411 CPU seconds and a mismatch sample from
702 to 415 (spur, tt, 2 samples), before the block decks were shortened.

K_PD for the spur model is the slope of the phase search's own points near
lock. The search starts at 90 degrees plus half the reference skew. Its first
step takes a nominal 12.3 uA/deg and at least 0.5 degrees, so two of its
points always span a usable slope. It ended in two runs at tt and in both
samples, and in three at ff_cold. This slope is 10 to 11% above the secant
over 80 to 100 degrees at vdd/2 that the detector gain runs give at tt (702
against 636 uA/rad), and 26% above it at ff_cold (1140 against 908 uA/rad),
because the OTA already compresses 10 degrees off lock. spur_model_dbc rises
by about 0.9 dB at tt and 1.7 dB at ff_cold as a result. spur_model_full_dbc,
which fits the measured current, does not move. The same difference means
that loop_ac, which takes K_PD from the secant, reads the loop gain at lock
low by 10 to 26%. It stands in the pending list (loop_gain_kpd_secant).

The ripple amplitudes are fitted together with a linear drift, over the same
whole reference periods for every harmonic. Removing the drift first took
about 0.6/N^2 of the fundamental with it over N averaging periods and left
the rest in the higher harmonics. This moved the first mismatch sample from
-72.96 to -72.82 dBc at the earlier setting and left tt unchanged. The ripple
run settles for 5 reference periods and averages 5. The converter duty and
the OTA mean current still drift at the tenth period, so the settling is not
shortened. Kvco is read from 17 to 20 ns of a 20 ns run, within 0.1 MHz/V of
the earlier reading from 20 to 25 ns.

The shorter setting was checked against the earlier one at tt, at ff_cold and
in the first two mismatch samples (tests/cases/spur_check.json). The spur
agrees within 0.06 dB, A_1 within 0.7%, A_2 and A_3 within 1.6%, the lock
phase within 0.02 degrees, Kvco within 0.1 MHz/V and the converter errors
within 0.004% and 0.003 degrees. A ripple deck with a 20 ps maximum step
took as long as with 10 ps, so the time step is no lever there.

The phase search runs then took the detector gain runs' length of three
settling periods and one averaged (7.2), because the search stays within two
degrees of lock. At tt and ff_cold the spur, A_1 to A_3 and Kvco did not
move, the lock phase moved by 0.015 and 0.005 degrees and K_PD at lock by
0.14 and 0.36%, and the search runs fell from 50 to 30 CPU seconds each
(tests/cases/spur_search_check.json, spur at tt and ff_cold with both
search lengths).

7.4 Model run time
------------------

The model's beat path evaluated the XOR waveform of each average eight
times a step. It now evaluates it once a step for all four time points and
both averages, with the same arithmetic, and gives bit-identical records
(scratch comparison of both versions on the parameters of the model bench at
tt). A sweep of 72 cases at one target fell from 24.4 to 12.6 CPU seconds.

7.5 Lock run time step
----------------------

Over a 60 ns slice of the tt lock deck the time step sits at the 10 ps
maximum, with no rejected point and about 3.5 Newton iterations a point, and
device evaluation takes about 85% of the time. Loosening reltol to 2e-3 or
abstol to 1e-9 saved only 3% and 7.5% of the iterations, so only fewer time
points can save much. Gear's VCO frequency error grows quickly with the
step. Against the 2 ps band runs the lock run's VCO ran 15, 35 and 56 MHz
low at 10, 15 and 20 ps, and at 15 ps or more the search held band 5 for a
decision window of its own. The trapezoidal rule at 20 ps has the frequency
error of gear at 10 ps, and at tt it gave the same search path and LOCK
cycle with 59% of the CPU time. At ff_cold the divider started one edge
later and the search ran from another start phase, so LOCK came 11 cycles
earlier and the model error moved by 2.1%. The lock run therefore kept
gear at 10 ps, until the finer reference of 7.10 showed gear at 10 ps itself
off and moved the deck to the trapezoidal rule at 10 ps. The runs are given
in the following table (lock bench, ``make lock-step-record``, on the
extracted cells with every finger; tests/cases/lock_step.json now holds the
runs of 7.10 instead). Their CPU time moved with the load on the machine.
step10_tt, the deck of the CI run, took 45 minutes beside the other runs,
against 28 to 32 minutes with the block runs in the CI runs with the run
store.

.. list-table::
   :header-rows: 1

   * - Run
     - Method, step
     - CPU
     - VCO offset
     - Bands
     - LOCK
     - Settle
     - Release
     - Model error
   * - step10_tt
     - gear, 10 ps
     - 45.1 min
     - -14.7 MHz
     - 3, 4, 5
     - 0.4225 us
     - 1.16 mV
     - 91.4 deg
     - 6.2%
   * - step15_tt
     - gear, 15 ps
     - 32.2 min
     - -34.5 MHz
     - 3, 4, 5
     - 0.4792 us
     - 0.72 mV
     - 105.7 deg
     - 0.9%
   * - step20_tt
     - gear, 20 ps
     - 28.2 min
     - -56.1 MHz
     - 3, 4, 5
     - 0.4292 us
     - 0.44 mV
     - 125.0 deg
     - 9.7%
   * - trap20_tt
     - trap, 20 ps
     - 26.8 min
     - -14.7 MHz
     - 3, 4, 5
     - 0.4225 us
     - 1.22 mV
     - 91.4 deg
     - 7.3%
   * - step10_ff_cold
     - gear, 10 ps
     - 46.3 min
     - -16.8 MHz
     - 2, 3
     - 0.4158 us
     - 0.07 mV
     - 112.3 deg
     - 11.3%
   * - trap20_ff_cold
     - trap, 20 ps
     - 28.8 min
     - -15.6 MHz
     - 2, 3
     - 0.3792 us
     - 0.06 mV
     - 111.7 deg
     - 9.2%

The search timing and LOCK follow the divider's start phase, which any
numerical change can shift (trtol moved them in 4.17 as well). A gear run
at 5 ps at ff_cold would show whether the trapezoidal run at 20 ps misses by
more than that spread. It has not been run. Note that gear at 10 ps is not
exact either: its VCO runs 15 to 17 MHz below the 2 ps band runs, about
0.1 V of Vctrl, where section 1.7 said some MHz.

7.6 CPU time without the run store
----------------------------------

The CI run of commit a777fc8 on a clean clone with an empty HOME, on eight
cores, took 60.4 minutes and 435.5 CPU minutes, against 199.8 to 218 CPU
minutes in the last four CI runs with the run store. Its bench runs added up
to 203 minutes for the four lock runs, 78 for the spur bench with its 12
samples, 31.5 for the model, 22 for the beats, 15.5 for loop_ac and under
15 for each of the others (README, section 5). The lock transient is the
one of 7.5, yet each lock run took 48.5 to 53 minutes against 28 to 32 with
the store. More simulations now ran beside it on the same cores, and the
same deck took 45 minutes beside other runs in 7.5, so the load most likely
accounts for it. A run pinned to two cores was
not made. Halving the work again needs the lock transient itself cheaper,
for example a start near the locked state for the part after the search,
or a trapezoidal run shown to stay within the spread that the divider's
start phase gives (7.5).

7.7 Parallel fingers of the extracted cells
-------------------------------------------

The extraction writes every finger of a drawn transistor as a device of its
own. el_ota comes out with 184 PSP devices, 112 of them the four groups of
the input pair, and el_qxor with 92, and device evaluation is about 85% of
every run that holds them (7.5). benches/device_merge.py writes the
fingers that share all four nets and all instance parameters as one device
with the kit's multiplier m, which scales the PSP device's currents,
charges and noise, and leaves out devices whose four terminals are one net
(tied-off dummies, which carry nothing). Fingers with drain and source
swapped or with their own diffusion areas stay apart, and no capacitor,
resistor or other line changes. For the drawn cells this merges 131 fingers
and leaves out 24 dummies, so el_ota keeps 51 lines and el_qxor 123.

Every command bench includes the merged netlist (cells_merged.spice in its
folder, which names its source and counts), except a mismatch sample: the
kit draws width and length mismatch once per instance, so one merged
device would take one draw for all its fingers and overstate their length
mismatch by the square root of their count. The samples keep every finger.

The first 120 ns of the tt lock deck ran on both netlists with the same
12868 time points and 45707 Newton iterations, and every saved signal
agreed within 0.74 uV on vctrl and 0.2 mV on the divider and converter
squares, at 247 against 365 CPU seconds (tests/cases/device_merge_check.json,
``make merge-check`` on the lock bench's tt folder). The four locked-state
noise runs of the noise bench at 0.6 V at tt gave the same output and input
noise spectra within a relative 1e-9 on both netlists (scratch runs of the
noise decks of the CI run of a777fc8), so the multiplier scales the noise
sources as the separate fingers do.

7.8 Band-curve integration method
---------------------------------

The band-curve deck ran gear at a 2 ps maximum step. For one band at tt,
gear at 2 ps read 0.5 MHz below the trapezoidal rule at 2 ps, gear at 4 ps
2.4 MHz below, and the trapezoidal rule at 4 ps gave gear's 2 ps figures
with half the time points (scratch runs of band 4, schematic el_vco and el_div2). The deck now runs the
trapezoidal rule at 4 ps. Run side by side with the gear deck at tt and
ss_cold, every band point agreed within 0.008 MHz and 0.002 mV of effective
Vctrl, every Kvco within 0.06%, the band edges and the hold frequency
within 0.01 MHz, and each run took 62 to 63 CPU seconds against 116 to 120
(tests/cases/band_method.json, bands bench at tt and ss_cold). The band
curves run in the bands, lock, model, loop_ac, noise and spur benches and
in every spur mismatch sample, 32 runs in a CI run.

The divider chain's delay deck of loop_ac (in the loop_ac, lock and model
benches) moved the same way, from gear at 2 ps to the trapezoidal rule at
4 ps. At tt, ss_hot and ff_cold each stage's latch delay agreed within
0.3 ps and the three together within 0.3 ps, and a run took 17 to 20 CPU
seconds against 37 to 39 (tests/cases/divider_method.json,
``make divider-method-check`` on the lock bench folders of 7.10).

7.9 Powerup tuning-port load
----------------------------

The powerup deck carried a disabled el_vco with its coil on vctrl (3.11).
With the supplies ramping, its tank took 24 Newton iterations a time point
and 495 rejected points at ss_hot, and the run took 440 CPU seconds for
1709 points (scratch run of the CI deck at ss_hot). The bias core does not
see vctrl, and with the tuning port as its 2.3 pF at fref (the spur bench's
c_vctrl at tt, 2.55 pF at ss_hot) each corner ran in about 20 CPU seconds
and gave the same five figures to every printed digit as the CI run of
a777fc8 (powerup, every corner, extracted el_qxor and el_ota).

7.10 Lock run integration against a finer reference
---------------------------------------------------

The runs of 7.5 compared every setting with gear at 10 ps, itself 15 to 17
MHz slow. A run of gear at 5 ps at ff_cold, on the merged cells of 7.7,
showed what that costs: its VCO ran 4.3 MHz below the band runs, and the
search released the divider at 80.8 degrees against 112.4, so LOCK came two
cycles later, Vctrl settled 96 mV lower (0.487 against 0.582 V) and its
largest excursion fell from 0.98 to 0.59 V. Gear at 10 ps was therefore not
a reference: its Vctrl figures read about 0.1 V high, the error that the
model's band offset (run_frequencies) already corrected for the model.

The trapezoidal rule at 10 ps has the frequency error of gear at 5 ps at
the time points of gear at 10 ps. At ff_cold it gave the reference's search
path and LOCK cycle, its release phase within 0.2 degrees and its final
Vctrl within 0.3 mV, and each figure within the tolerances of the step
record test; at tt, ss_hot and ss_cold its VCO ran 3.0 to 5.2 MHz below the
band runs. It
took 30 to 31 CPU minutes against 31 to 33 for gear at 10 ps beside the
same load, with the same 89773 time points and as many Newton iterations.
The lock deck now runs the trapezoidal rule at 10 ps. At tt the search
with the right VCO frequency ends in band 4, not 5, with Vctrl settling at
0.639 V instead of 0.303 V and LOCK 10 cycles earlier. The trapezoidal rule
at 20 ps, 59% of the cost, has gear's 10 ps error and is not used. The runs
are given in the following table (lock bench, ``make lock-step-record``,
tests/cases/lock_step.json; extracted el_c2c, el_qxor and el_ota with merged
fingers, schematic VCO, dividers and filter). Their CPU times were taken with six to eight runs on the eight
cores. The step5, step10 and trap20 runs took their band curves from the
gear deck of 7.8, the trap10 runs from the present one.

.. list-table::
   :header-rows: 1

   * - Run
     - Method, step
     - CPU
     - VCO offset
     - Final band
     - LOCK
     - Final Vctrl
     - Vctrl range
     - Release
     - Model error
   * - step5_ff_cold
     - gear, 5 ps
     - 55.4 min
     - -4.3 MHz
     - 3
     - 0.4225 us
     - 0.487 V
     - 0.439 to 0.588 V
     - 80.8 deg
     - 17.8%
   * - step10_ff_cold
     - gear, 10 ps
     - 32.6 min
     - -17.0 MHz
     - 3
     - 0.4158 us
     - 0.582 V
     - 0.492 to 0.982 V
     - 112.4 deg
     - 12.1%
   * - trap10_ff_cold
     - trap, 10 ps
     - 30.8 min
     - -4.2 MHz
     - 3
     - 0.4225 us
     - 0.486 V
     - 0.440 to 0.585 V
     - 80.6 deg
     - 17.9%
   * - trap20_ff_cold
     - trap, 20 ps
     - 20.0 min
     - -15.8 MHz
     - 3
     - 0.3792 us
     - 0.579 V
     - 0.491 to 0.976 V
     - 111.7 deg
     - 10.1%
   * - trap10_ss_cold
     - trap, 10 ps
     - 32.2 min
     - -5.2 MHz
     - 6
     - 0.5127 us
     - 0.275 V
     - 0.117 to 0.775 V
     - 169.4 deg
     - 8.8%
   * - trap10_ss_hot
     - trap, 10 ps
     - 29.0 min
     - -3.0 MHz
     - 6
     - 0.4193 us
     - 0.219 V
     - 0.092 to 0.795 V
     - 142.3 deg
     - 4.8%
   * - step10_tt
     - gear, 10 ps
     - 31.3 min
     - -14.7 MHz
     - 5
     - 0.4225 us
     - 0.303 V
     - 0.196 to 0.646 V
     - 91.4 deg
     - 6.2%
   * - trap10_tt
     - trap, 10 ps
     - 30.2 min
     - -3.0 MHz
     - 4
     - 0.3892 us
     - 0.639 V
     - 0.453 to 1.044 V
     - 138.2 deg
     - 2.2%
   * - trap20_tt
     - trap, 20 ps
     - 18.3 min
     - -14.6 MHz
     - 5
     - 0.4225 us
     - 0.301 V
     - 0.194 to 0.647 V
     - 91.4 deg
     - 7.3%

The model error at ff_cold rose to 17.9% against the 20% of
model_agreement, and read 8.8% at ss_cold and 4.8% at ss_hot.

The step record test allows the chosen setting a VCO 5 MHz below the band
runs, about 40 mV of Vctrl at a Kvco near 120 MHz/V. At ss_cold the
trapezoidal run at 10 ps reads 5.2 MHz, so that corner stands as a listed
miss (lock_vco_offset in the pending list), and its Vctrl figures read
about 40 to 50 mV high. A smaller step would cost CPU in proportion.

7.11 CPU time after the cheaper decks
-------------------------------------

The CI run of commit b9fe102 on a clean clone with an empty HOME, pinned to
six of the eight cores, took 57.0 minutes and 310.1 CPU minutes, against
435.5 for the CI run of a777fc8. By bench, spur fell from 78.1 to 57.2
minutes, model from 31.5 to 25.3, beats from 22.0 to 18.6, loop_ac from
15.5 to 9.7, noise from 11.8 to 7.0, bands from 11.6 to 6.3 and powerup from
14.6 to 1.3 (README, section 5). The lock runs took 34.1 to 35.6 minutes
each, 139.9 in all, against 48.5 to 53 in the CI run of a777fc8: the merged
fingers took a third off the transient, and the trapezoidal rule at 10 ps
costs what gear did at the same step. Every row kept its verdict. The lock
rows and model_agreement moved with the more accurate VCO of 7.10 (at
ss_hot lock_vctrl_low fell from 0.228 to 0.092 V, and model_agreement at
ff_cold rose from 12.1 to 17.9%). The phase margin moved by at most 0.19
degrees and the crossover by 0.01 MHz, the band rows by at most 0.01 MHz and
0.006%, the spur and in-band noise by 0.01 dB at one corner each, and
model_vctrl_low by rounding only.

The lock runs of the CI run and of a run pinned to two cores (taskset) took
as long as the step record's runs beside six to eight other runs (7.10), 30
to 42 minutes, so the load on the machine explains little of the 48.5 to 53
minutes of the CI run of a777fc8, and the merged fingers, a third of the
transient's time (7.7), account for most of the difference. With 283
to 310 CPU minutes in all and 140 to 150 in the lock runs alone, CI on two
cores within 120 minutes needs the lock transient itself cheaper. The trapezoidal rule at 20 ps would save 40% of it, but its
VCO runs 15 MHz slow like gear at 10 ps (7.10), and the lock run cannot be
cut short, because it must cover the search, the settling window after
0.6 us and the 64 final cycles. A clean-clone run pinned to two cores,
which shared the machine with the six-core run for most of its time, took
144.0 minutes and 283.1 CPU minutes and exited 0 with the same verdicts.
ci_cpu_time stays in the pending list.
