.. ---------------------------------------------------------------------------
.. datasheet.rst   datasheet of the escort-lock LO core
.. ---------------------------------------------------------------------------

=====================
escort-lock datasheet
=====================

1. Description
==============

escort-lock is a 2.40 GHz integer-N LO synthesizer core on IHP SG13G2. It
multiplies a 300 MHz quadrature reference by 8. The LC VCO has a lumped coil,
a 3-bit band bank and two varactor groups, and drives three CML divide-by-2
stages. Four CML-to-CMOS converters (el_c2c) square the reference and the
divider outputs for the dual-path quadrature XOR detector (el_qxor). Its main
path compares ref I with div I and its auxiliary path ref Q with div Q, and
both currents are summed in one load, so the ripple at twice the reference
cancels and the loop can be wide. A 3.3 V OTA (el_ota) drives a passive loop
filter whose output is Vctrl.

The detector also gives the beat signals BEATF and BEATQ. Before the loop is
closed, a SystemVerilog search (el_search) uses them to pick one of the eight
VCO bands, restarts the divider near its locked phase and closes the loop.
Once the loop is closed, the same beats give lock detection that is
independent of the loop filter.

The block diagram is shown below.

::

   ref I/Q --50R--> C2C x2 --+                     +--> BEATF, BEATQ --> el_search (RTL)
                             +--> el_qxor ---------+                      |  band[2:0], div_rst
   div I/Q -------> C2C x2 --+        pd_p/pd_n    +--> el_ota (3.3 V) --> el_loop_filter --> vctrl
      ^                                                                    |   ota_en         |
      +-- el_div2 <-- el_div2 <-- el_div2 <-- el_vco (coil, 3-bit bank, varactor) <----------+

The detector, the converters and the OTA are drawn, and every figure of the
electrical characteristics (section 4) that comes from a bench simulating
them uses their extracted netlists. The VCO,
the dividers and the loop filter are simulated as schematics with junction
areas and estimated wire loads.

2. Pins
=======

The core pins are listed in the following table. The search logic connects
to the core through internal nets (band[2:0], div_rst, ota_en, beatf, beatq,
clk_ref).

.. list-table::
   :header-rows: 1
   :widths: 26 10 18 46

   * - Pin
     - Direction
     - Level
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - VCO, dividers, converters, detector and logic
   * - vdd_hv
     - supply
     - 3.0 to 3.6 V
     - OTA
   * - ref_i_p, ref_i_n, ref_q_p, ref_q_n
     - input
     - differential, 0.6 V common mode
     - 300 MHz reference, Q lagging I by 90 degrees, 50 ohm source
   * - tank_p, tank_n
     - analog
     -
     - coil terminals and LO output, 50 fF load each
   * - en
     - input
     - CMOS
     - enables the VCO, and low holds the search in reset
   * - start_band[2:0]
     - input
     - CMOS
     - band loaded by the search at reset, which must be the band nearest
       the target at the hold voltage in the typical band table (section 5.1)
       or one of its two neighbours
   * - lock
     - output
     - CMOS
     - asserted once BEATQ has been high with both beats quiet for 48
       reference cycles after the loop closes, deasserted on a BEATQ edge
       (section 5.2)
   * - at_limit
     - output
     - CMOS
     - asserted when the search ended at band 0 or band 7 with the beats
       still showing an error, the loop then left open
   * - fail
     - output
     - CMOS
     - asserted when LOCK has not risen 256 reference cycles after the
       search ended, or when LOCK falls after it had risen, held until en
       falls
   * - vctrl
     - analog
     - 0 to 1.2 V
     - control voltage, observable

3. Operating conditions
=======================

The core is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - vdd_hv
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference frequency
     -
     - 300
     -
     - MHz
   * - Reference common mode
     -
     - 0.6
     -
     - V
   * - Reference source impedance
     -
     - 50
     -
     - ohm
   * - LO frequency (reference times 8)
     -
     - 2.40
     -
     - GHz
   * - Load on each tank pin
     -
     - 50
     -
     - fF

Every figure of this datasheet is taken at the corners in the following
table. Resistors, capacitors and HBTs follow the transistor corner (wcs at
the slow corners, bcs at ff_cold).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vdd_hv
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - 3.0 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 3.0 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - 3.6 V
     - -40 C
     - bcs

The phase-domain model sweeps the search and the lock over targets of 2.32,
2.40 and 2.48 GHz, and loop_ac judges the loop over 2.32 to 2.48 GHz. The
model's beats are the two XOR averages, each through one pole, latched at two
thresholds, with the time constants and thresholds of a short run of the
drawn beat path at the same corner (escort-lock design notes, section 4.24).
Transistor lock runs at 2.32 and 2.48 GHz and one with the divider released
90 degrees late are kept as records at tt, and the model started from each
run's own conditions settles within 11.2%, 9.2% and 13.0% of them
(escort-lock design notes, section 4.27).

4. Electrical characteristics
=============================

The figures below come from a CI run, one whole ``signoff run
signoff/escort_lock.toml`` made by ``.ci/run`` on a clean clone, in which
every bench that holds the detector, the converters or the OTA simulates
their extracted netlists. A run named ``BENCH, CORNER`` elsewhere in this
datasheet is ``signoff sim signoff/escort_lock.toml BENCH --corner CORNER``.

The table of this section comes from the CI run of commit b9fe102, and the
lock timing of section 5.3 too. The other figures that the text of sections
5 to 9 gives for the CI run come from the CI run of commit 14add2f, unless a
section names another run. Between the two, the band-curve deck, the OTA
limit runs and the spur bench's decks changed (escort-lock design notes,
sections 1.11, 7.2 and 7.3), the benches took the extracted cells with
their parallel fingers merged (7.7), and the lock run moved from gear to the
trapezoidal rule at 10 ps, which runs its VCO 3 to 5 MHz below the band
curves instead of 15 to 17 MHz (7.10). The lock figures therefore changed,
and the band, loop gain, spur, model and proportional-step figures moved by
the amounts that the table shows.

Every row of the specification and of the project's own configuration is
given in the following table, with its worst figure at each corner where it
ran. The Source column says whether the figure comes from the model, the
schematic or an extracted layout, and names the run. A row marked not run
has no figure yet in these runs. A row marked unmet stands in the pending
list of the sign-off configuration (section 10).

.. include:: characteristics.rst

The rows are defined as follows where the name alone does not say it.
spur is the largest of 20log(Kvco A_k / (2 k fref)) for k = 1 to 3, with the
detector and converters driven at the locked phase into the OTA and filter,
untrimmed, at the operating point given in section 6.2. inband_noise is 20log(8 i_n / (sqrt(2) K_PD)) at 1 MHz offset, an
estimate from .noise on the detector and OTA linearised at their locked
states. It is taken with the OTA output at vdd/2 and at the lowest and highest
Vctrl at which the loop can settle, K_PD scaled by the OTA's current gain at
each, and the worst of the three is judged. phase_margin and crossover are the worst of the lowest- and the
highest-Kvco points at which the loop can settle over 2.32 to 2.48 GHz.
model_agreement compares the model's settling time from the start-band
condition with the transistor lock run at the same corner.

The drawn cells have their own sign-off configurations. Their rows are
given in the following table (extracted layout).

.. list-table::
   :header-rows: 1

   * - Cell and row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Run
   * - el_qxor locked_phase (zero-current phase off 90 degrees)
     - at most 5 deg
     - 1.30
     - 1.84
     - 2.02
     - 0.60
     - sign-off run of el_qxor
   * - el_c2c duty_error
     - at most 1 %
     - 0.257
     - 0.437
     - 0.382
     - 0.218
     - sign-off run of el_c2c
   * - el_ota limit_step (output limit times R1)
     - at most 0.35 V
     - 0.343
     - 0.256
     - 0.338
     - 0.333
     - ota_imax at every corner (escort-lock design notes, section 6.4)

5. Search and lock timing
=========================

5.1 Band search
---------------

While en is low the search is held in reset, the band follows start_band
and the hold switch ties the loop filter to 0.4 vdd. After en rises the VCO
starts from its kick, the search waits 16 reference cycles and then judges
each band after 8 cycles of settling. The gap g between successive edges of
BEATF and BEATQ, in reference cycles, gives the band's error at the VCO as
600 MHz / g. The search acts on each gap as given in the following table.

.. list-table::
   :header-rows: 1

   * - Gap
     - Error at the VCO
     - Action
   * - under 15 cycles
     - over 40 MHz
     - step towards the target, in the direction that the other beat gives
   * - 15 to 18 cycles
     - 33 to 40 MHz, over half the largest band step
     - take the next band and end the search
   * - 19 to 23 cycles
     - 26 to 32 MHz
     - probe the next band and keep the one with the longer gap
   * - 24 quiet cycles
     - under 25 MHz
     - accept the band

The beat averages cannot follow a beat much faster than about 250 MHz at
the VCO, and a band that far from the target reads as quiet and would be
accepted. start_band must therefore be the band nearest the target at the
hold voltage in the following table, or one of its two neighbours. The
slow corners' bands lie up to 90 MHz below the typical ones, so the largest
error at the first decision is then about 165 MHz, and the beats bench at a
200 MHz error gave edges 2.4 to 3.6 cycles apart with the right sense at
every corner (make beats-far, drawn detector and converters). The band
frequencies are taken at 0.4 vdd from the band curves of the model bench at
tt (schematic VCO and dividers).

.. list-table::
   :header-rows: 1

   * - Band
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - GHz at 0.4 vdd, tt
     - 2.190
     - 2.233
     - 2.280
     - 2.329
     - 2.384
     - 2.439
     - 2.501
     - 2.565

A window that reaches 60 cycles accepts its band. Every step that ends the
search restarts the divider on the same edge, so the search ends on the band
nearest the target or on a neighbour within one cycle of its gap. On
acceptance the logic asserts div_rst for two cycles. A kit flip-flop beside
the divider releases it on the ref I converter edge, so div I restarts near
its locked phase of 90 degrees behind ref I. ota_en rises on the same edge
and closes the loop.

5.2 LOCK, fail and at_limit
---------------------------

Once the loop is closed, LOCK is taken from the beats. Locked, div I lags
ref I by 90 degrees, so BEATF sits at its threshold and holds whichever
level it had, while BEATQ rests high a quarter cycle from either of its
thresholds. LOCK rises once BEATQ has been high, with no edge of either
beat, for 48 consecutive reference cycles. Any BEATQ edge while locked means
that the phase error passed about 90 degrees (a cycle slip) and deasserts
LOCK. A BEATF edge while locked only restarts the quiet count, because BEATF
can ring about its threshold. After a loss LOCK can rise again by the same
rule. A hang-up near 180 degrees leaves BEATQ low, so LOCK never rises
there.

fail comes from a flop. It is set when LOCK has not risen 256 reference
cycles after the search ended, by acceptance or at a limit, and when LOCK
falls after it had risen. It holds until en falls. The logic never restarts
the search by itself, so en must be taken low to search again.

A search that ends at band 0 or band 7 on a gap under 24 cycles, with the
target past that band by over 25 MHz, sets at_limit on the edge that ends
the search. The divider is not restarted and ota_en stays low, so the hold
switch keeps Vctrl at 0.4 vdd and the loop stays open. LOCK stays low and
fail rises 256 cycles after the search ended. A target just past an end
band that the loop could still pull in is treated the same way, because
the search accepts no band beyond its accept window.

The status outputs are given in the following table. Every row but the
first has en high.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Status
     - ota_en
     - lock
     - at_limit
     - fail
     - Band
   * - reset (en low)
     - low
     - low
     - low
     - low
     - start_band
   * - searching
     - low
     - low
     - low
     - low
     - stepping
   * - acquiring, up to 256 cycles after the search ended
     - high
     - low
     - low
     - low
     - held
   * - locked
     - high
     - high
     - low
     - low
     - held
   * - failed (no LOCK within 256 cycles) or lost (LOCK fell)
     - high
     - low
     - low
     - high
     - held
   * - locked again after a loss
     - high
     - high
     - low
     - high
     - held
   * - at a limit, for 256 cycles after the search ended
     - low
     - low
     - high
     - low
     - band 0 or band 7
   * - at a limit, later
     - low
     - low
     - high
     - high
     - band 0 or band 7

at_limit, like div_rst, is set on the edge that ends the search and holds
until en falls. The logic runs on the reference clock (clk_ref), and the
beats are synchronised by two flops before their edges are counted. The
Icarus testbench checks every row of the table, with fail exactly 256
cycles after the search ended where it comes from the time-out.

A residual beat slower than 12.5 MHz at the VCO after the loop closes is not
told from lock. Its quiet stretches with BEATQ high last 600 / e reference
cycles for an error of e MHz, with one BEATF edge between two of them, so
LOCK can rise for part of a beat period and fall at the next BEATQ edge,
which sets fail. In the Icarus testbench LOCK was high for up to 72 cycles
at 10 MHz and up to 553 cycles (1.84 us) at 2 MHz. No count of 48 cycles can
tell such a beat from lock, so LOCK must be read together with fail. The
testbench runs residual beats of 10 MHz and 2 MHz (quiet stretches of 60 and
300 cycles) and checks that fail rises whenever LOCK falls. A dead divider,
or a VCO that never starts, leaves both beat latches still, so LOCK can rise
without a lock (section 10).

5.3 Timing
----------

The lock runs at 2.40 GHz from one band below the nearest band gave the
timing in the following table (lock bench of the CI run of commit b9fe102
at every corner, extracted detector, converters and OTA, trapezoidal rule at
10 ps). Loop closed is enable to ota_en, beat edges are those after ota_en
with the cycle of the last, and settled is enable to the last reference
cycle whose Vctrl mean lies over 2 mV from its final mean.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands
     - Loop closed
     - Release phase
     - Beat edges
     - LOCK
     - Settled
     - fail, at_limit
   * - tt
     - 3 to 4
     - 0.229 us
     - 138 deg
     - none
     - 0.389 us
     - 0.401 us
     - low, low
   * - ss_cold
     - 5 to 6
     - 0.263 us
     - 169 deg
     - 1, at 24 cycles
     - 0.513 us
     - 0.558 us
     - low, low
   * - ss_hot
     - 5 to 6
     - 0.173 us
     - 142 deg
     - 2, last at 23 cycles
     - 0.419 us
     - 0.538 us
     - low, low
   * - ff_cold
     - 2 to 3
     - 0.242 us
     - 81 deg
     - 1, at 3 cycles
     - 0.422 us
     - 0.435 us
     - low, low

The lock runs close the loop by cycle 79 and give their last beat edge at
most 24 cycles later (ss_cold, where the release phase of 169 degrees leaves
the longest pull-in), and the model puts it at most 14 cycles after the loop
closes over every allowed start band, target, release phase from 60 to 180
degrees and corner (model bench of the CI run of commit 14add2f). A count of
48 cycles therefore gives LOCK by cycle 151 of the 180 in 0.6 us, and it is
twice the accept gap, so a beat that the search would still reject cannot
pass for quiet. The lock_time row asks for LOCK by 0.6 us and lock_settle
for the settling by 0.6 us, and both are met. LOCK comes before the 2 mV
settling at every corner, by 0.012 us at tt and ff_cold and by up to
0.118 us at ss_hot, because the beats cannot see the last few millivolts of
the tail (escort-lock design notes, section 4.26). Before the lock deck
moved from gear to the trapezoidal rule at 10 ps (escort-lock design notes,
section 7.10), its VCO ran 15 to 17 MHz slow and the tt run searched to
band 5. The model's sweep from every allowed start band to 2.32, 2.40 and
2.48 GHz settles by 0.621, 0.770, 0.820 and 0.628 us at tt, ss_cold, ss_hot
and ff_cold (search_from_reset, CI run of commit 14add2f, model).

The lock transient at tt is shown below (make lock-plot on the lock bench at
tt of the CI run of commit b9fe102, extracted detector, converters and OTA). The search steps from
band 3 to band 4, the loop closes with ota_en at 0.229 us and LOCK rises at
0.389 us.

.. figure:: lock_tt.png
   :alt: Vctrl, band code, ota_en and LOCK against time at tt

   Lock at 2.40 GHz, tt (CI run of commit b9fe102, extracted detector, converters and OTA).

5.4 Enable and hold return
--------------------------

en is synchronised by two flops before it releases the search, and its
falling edge resets every flop at once. A low pulse of any length, even
under one reference cycle, therefore returns the outputs to reset, and the
search starts again from start_band. A high pulse under one cycle leaves the
search in reset. The Icarus testbench checks both pulses during the search
and in lock, and en released 1 ps before and after a clock edge.

While en is low the hold switch returns Vctrl to 0.4 vdd through the hold
divider, about 9.6 kohm Thevenin into C1 of 35 pF. The return from both ends
of the control range is given in the following table (hold-return record,
make hold-return, run once at each corner for the lock status change,
extracted el_ota and el_qxor, schematic loop filter and VCO tuning port). The
offset is Vctrl less 0.4 vdd at 53 ns (the first decision, 16 reference
cycles after en rises), and the return time is the time after which Vctrl
stays within 10 mV of 0.4 vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset from 0 V
     - Offset from 1.2 V
     - Return from 0 V
     - Return from 1.2 V
   * - tt
     - -374 mV
     - +557 mV
     - 1.60 us
     - 1.76 us
   * - ss_cold
     - -342 mV
     - +605 mV
     - 1.84 us
     - 2.11 us
   * - ss_hot
     - -344 mV
     - +610 mV
     - 1.90 us
     - 2.20 us
   * - ff_cold
     - -400 mV
     - +503 mV
     - 1.33 us
     - 1.40 us

For the first decision to see Vctrl within 10 mV of 0.4 vdd, en must stay
low for at least 2.2 us before it rises again, and for at least 2.2 us after
the supplies are up, because C1 may start anywhere from 0 V to 1.2 V. The
longest return, 2.20 us from 1.2 V at ss_hot, less the 53 ns to the first
decision, sets this time. A shorter low time leaves the search judging the
first band on a Vctrl that is still moving.

6. Loop gain, spur and noise
============================

6.1 Loop gain
-------------

The open loop of the model at the two Kvco extremes that loop_ac found at tt
is shown below (make loop-plot, model parameters of the CI run's model bench at
tt, Kvco and Vctrl capacitance of its loop_ac bench at tt). The extremes
are 110.2 MHz/V with 2.88 pF on Vctrl (band 3 at 2.32 GHz) and 136.6 MHz/V
with 2.48 pF (band 5 at 2.47 GHz). The model gives 10.2 MHz and 52.8 degrees
at the low extreme and 12.6 MHz and 54.0 degrees at the high one, against
9.81 MHz and 51.2 degrees, and 12.5 MHz and 51.0 degrees, from the
transistor AC of the loop_ac bench.

.. figure:: loop_gain_tt.png
   :alt: Open-loop gain and phase of the model at the low and high Kvco

   Open-loop gain and phase at the Kvco extremes, model, tt (CI run,
   model bench parameters and loop_ac extremes).

6.2 Reference spur
------------------

A_1 to A_3 are the peak Vctrl components at fref, 2fref and 3fref. Each is
the detector current at that harmonic, through the loop filter into the
varactor load. The spur is judged at the operating point where this gives
the largest spur. The detector current hardly moves with Vctrl, but the
varactor load does, so that point is the one of largest Kvco times the
filter impedance at fref with the measured tuning load. The candidates are
the bands that the search can accept at 2.32, 2.40 and 2.48 GHz, each at
the Vctrl where its curve meets the target. The spur bench then searches
the locked phase and runs the ripple at that point. The candidates at tt
are given in the following table (spur, tt, extracted detector, converters
and OTA, Kvco from the bench's own band curves, schematic VCO and filter).

.. list-table::
   :header-rows: 1

   * - Band
     - Target
     - Vctrl
     - Kvco
     - Tuning load at fref
     - Filter impedance at fref
   * - 3
     - 2.32 GHz
     - 0.399 V
     - 110.2 MHz/V
     - 2.54 pF
     - 189.7 ohm
   * - 4
     - 2.40 GHz
     - 0.613 V
     - 125.1 MHz/V
     - 2.32 pF
     - 207.1 ohm
   * - 6
     - 2.48 GHz
     - 0.332 V
     - 130.0 MHz/V
     - 2.60 pF
     - 185.0 ohm

Band 4 at 2.40 GHz is judged at tt. Its spur is -90.17 dBc, with A_1 of
0.139 mV and a Kvco of 133.6 MHz/V measured at the point (spur, tt). Band 6
has the highest Kvco but the heaviest load, and a run there gave A_1 of
0.117 mV and -91.84 dBc (a scratch run of the spur bench at that point,
same circuit). The detector current at fref was 0.633 uA there against
0.676 uA at 0.6 V in the CI run, so A_1 followed the load.

The CI run judged the spur at each corner's own worst point, and its
figures are given in the following table (spur, CI run, extracted detector,
converters and OTA). The last column is the model's spur from the errors
measured in the same ripple run (section 7.2).

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - Locked phase
     - A_1
     - A_2
     - A_3
     - Kvco
     - Spur
     - Model
   * - tt
     - 4 at 2.40 GHz, 0.613 V
     - 91.7 deg
     - 0.139 mV
     - 0.057 mV
     - 0.034 mV
     - 133.6 MHz/V
     - -90.2 dBc
     - -90.1 dBc
   * - ss_cold
     - 7 at 2.48 GHz, 0.376 V
     - 92.9 deg
     - 0.070 mV
     - 0.058 mV
     - 0.024 mV
     - 150.1 MHz/V
     - -95.1 dBc
     - -94.8 dBc
   * - ss_hot
     - 4 at 2.32 GHz, 0.621 V
     - 92.6 deg
     - 0.082 mV
     - 0.057 mV
     - 0.026 mV
     - 124.9 MHz/V
     - -95.4 dBc
     - -95.1 dBc
   * - ff_cold
     - 4 at 2.48 GHz, 0.642 V
     - 91.2 deg
     - 0.177 mV
     - 0.052 mV
     - 0.042 mV
     - 147.1 MHz/V
     - -87.2 dBc
     - -87.1 dBc

The auxiliary path cancels the ripple at twice the reference for any duty
cycle. The components at fref and 3fref come only from the converters' duty
error and the mismatch of the two paths, so the converters must hold their
duty error under 1% at every corner (converter_duty). The ripple record
(make ripple at tt) compares both paths with the main path alone, whose
auxiliary inputs are held static. It gave -90.5 dBc with both paths against
-62.5 dBc with the main path alone, and the auxiliary path lowered the
component at twice the reference by 41 dB. The record was made with the
extracted detector and converters before el_ota was drawn, and is shown
below.

.. figure:: ripple_tt.png
   :alt: Vctrl ripple with both paths and with the main path alone

   Vctrl ripple at the locked phase, tt (make ripple, extracted detector and
   converters, schematic OTA).

6.3 Phase noise and jitter
--------------------------

The in-band noise estimate at 1 MHz offset is -133.95 dBc/Hz at tt, with
the OTA output at 0.254 V, the lowest Vctrl at which the loop settles there,
and -130.29 dBc/Hz at worst, at ss_hot (CI run, noise, extracted detector
and OTA). The model's output phase noise at tt is
shown below (make noise-plot, parameters of the CI run's model bench at tt,
27 C).
It contains the VCO's Leeson noise at the corner temperature and the
detector and OTA noise current from .noise runs at the same corner, taken
at 1 MHz and held flat. The reference's own noise, the dividers, the
converters and the loop filter resistors are left out. The rms jitter from
10 kHz to 100 MHz offset is 0.101, 0.102, 0.117 and 0.084 ps at tt,
ss_cold, ss_hot and ff_cold (jitter_stretch, CI run, model).

.. figure:: phase_noise_tt.png
   :alt: Model output phase noise at 2.40 GHz against offset

   Output phase noise at 2.40 GHz, model, tt (CI run, model bench parameters).

7. Mismatch and quadrature sensitivity
======================================

7.1 Mismatch samples
--------------------

The spur bench is the only bench run with mismatch samples. A scratch run
of the spur bench drew 12 fixed-seed samples at each corner and was stopped
before it finished (the CI run draws them at tt alone).
Its figures are given in the following table (extracted detector, converters
and OTA, untrimmed).

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples run
     - Worst spur
     - Best spur
     - Beat edges while locked
   * - tt
     - 12 of 12
     - -73.0 dBc
     - -85.5 dBc
     - none
   * - ss_cold
     - 12 of 12
     - -66.5 dBc
     - -88.2 dBc
     - none
   * - ss_hot
     - 7 of 12
     - -78.0 dBc
     - -87.1 dBc
     - none
   * - ff_cold
     - 0 of 12
     -
     -
     -

Every sample meets the -60 dBc of spur_mismatch. The worst sample at
ss_cold lies above the -70 dBc stretch target, which the specification
states for the nominal spur only. No locked ripple run counted a beat edge,
so BEATF, whose average rests at the midline between its two thresholds in
lock, does not chatter in these samples, and BEATQ rests high.

The quadrature of the signals into the detector is characterised as given
in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Run
   * - Detector zero-current phase off 90 degrees
     - 1.30 deg
     - 1.84 deg
     - 2.02 deg
     - 0.60 deg
     - sign-off run of el_qxor, extracted
   * - div Q behind div I
     - 90.4 deg
     - 90.35 deg
     - 90.41 deg
     - 90.34 deg
     - chain, CI run, extracted converters
   * - Worst converter duty error
     - 0.200 %
     - 0.343 %
     - 0.334 %
     - 0.186 %
     - chain, CI run, extracted converters

The lock, beats, restart and chain benches have no mismatch samples, and
the spur samples at ff_cold and five of those at ss_hot have not run at the
earlier operating point. None has run at the operating point of section 6.2
outside tt.

7.2 Model of the mismatch spur
------------------------------

The phase-domain model builds the detector current over one reference
period from the edges of ref I, ref Q, div I and div Q. Each input has its
own duty error and timing, and each path its own current. The loop settles
where the mean current is zero. The current's components at fref, 2fref and
3fref pass through the detector and OTA response and then the loop filter
with the measured tuning load. The response comes from the short-circuit AC
of the detector and OTA that the spur bench runs at its operating point. The OTA
passes 0.36, 0.11 and 0.05 of its low-frequency current at 300, 600 and
900 MHz at tt, well below the detector pole alone (0.68, 0.44 and 0.32).
The other nominal parameters come from the spur bench's own block runs at
the corner (R1 of 1.528 kohm, C1 of 35.02 pF, C2 of 12.6 fF and R3 of
101.7 ohm at tt). K_PD is the slope of the bench's own phase search at lock,
703.5 uA/rad at tt, 10% above the secant over 80 to 100 degrees that the
loop_ac bench uses (spur, tt, escort-lock design notes, section 7.3).

The spur bench measures every error of each run from the same ripple run,
with no extra simulation. The errors are defined in the following table,
with the nominal value at tt and the spread over the 12 fixed-seed samples
(spur, tt, 12 samples, extracted detector, converters and OTA).

.. list-table::
   :header-rows: 1

   * - Error
     - Taken from
     - Nominal
     - Sigma
   * - Duty of ref I, ref Q, div I, div Q
     - converter outputs, differential crossings
     - -0.051, -0.011, -0.038, 0.041 %
     - 0.118, 0.084, 0.109, 0.096 %
   * - Reference quadrature (ref Q behind ref I, less 90 degrees)
     - converter outputs
     - 0.077 deg
     - 0.216 deg
   * - Divider quadrature (div Q behind div I, less 90 degrees)
     - converter outputs
     - -0.502 deg
     - 0.180 deg
   * - Path gain (auxiliary over main, less 1)
     - OTA current at 2fref
     - -0.426 %
     - 0.827 %
   * - Path skew (auxiliary after main)
     - OTA current at 2fref
     - 0.32 ps
     - 1.67 ps
   * - Detector-referred duty of div I and div Q
     - OTA current at fref
     - -0.023, -0.069 %
     - 0.186, 0.185 %
   * - Lag offset at lock
     - div I behind ref I at the converter outputs
     - 2.08 deg
     - 0.49 deg

The spur bench drives the converters from ideal quadrature sources, so its
reference and divider quadrature errors are the converters' own skew. The
dividers' own quadrature (div Q 90.4 degrees behind div I at tt in the chain
bench) has no mismatch samples and is not among the spreads.

Each detector cell switches div on one upper pair while ref is high and on
the other while ref is low, so the offset between the pairs moves the two
div edges apart as the detector sees them. The converter outputs do not show
this, and it is carried as the detector-referred duty. The offsets of the
lower pairs give fref current in the same two phases and are taken in with
it.

The bench prints the model's spur for each run beside its own. spur_model_dbc
is predicted from the converter errors and the path gain and skew alone.
spur_model_full_dbc adds the detector-referred duty, so it reproduces the
current at fref and 2fref by construction and tests the filter and load. Both
are given for each sample in the following table (spur, tt, 12 samples).

.. list-table::
   :header-rows: 1

   * - Sample
     - Transistor spur
     - Model, converter errors
     - Model, full
   * - nominal
     - -90.17 dBc
     - -100.10 dBc
     - -90.12 dBc
   * - 1
     - -72.97 dBc
     - -84.10 dBc
     - -72.93 dBc
   * - 2
     - -76.55 dBc
     - -84.71 dBc
     - -76.37 dBc
   * - 3
     - -79.32 dBc
     - -97.33 dBc
     - -79.59 dBc
   * - 4
     - -82.27 dBc
     - -85.40 dBc
     - -83.61 dBc
   * - 5
     - -82.08 dBc
     - -87.33 dBc
     - -81.88 dBc
   * - 6
     - -81.41 dBc
     - -81.96 dBc
     - -80.38 dBc
   * - 7
     - -80.74 dBc
     - -89.06 dBc
     - -80.36 dBc
   * - 8
     - -77.82 dBc
     - -86.61 dBc
     - -77.71 dBc
   * - 9
     - -77.04 dBc
     - -78.82 dBc
     - -76.18 dBc
   * - 10
     - -80.85 dBc
     - -85.23 dBc
     - -80.89 dBc
   * - 11
     - -85.40 dBc
     - -83.70 dBc
     - -85.23 dBc
   * - 12
     - -78.60 dBc
     - -87.09 dBc
     - -78.73 dBc

The full model agrees within 1.4 dB in every sample. From the converter
errors alone the model is 18.0 dB low to 1.7 dB high, because the detector's
own offsets are larger than the converters' errors as the OTA current sees
them. The spur is set by A_1 in every sample. A_3 is not fitted, and the
full model puts it at 0.13 to 1.4 times the transistor figure. Its term lies
at least 18 dB under the A_1 term in every sample, so the spur does not
depend on it.

The model's Monte-Carlo (make spur-mc) draws each error of the table above
independently and normally about its nominal value with its sigma, 2000
times with a fixed seed, and gives the spur distribution given in the
following table (model, spreads of spur, tt, 12 samples).

.. list-table::
   :header-rows: 1

   * - Median
     - 95th percentile
     - 99.7th percentile
     - Worst of 2000
   * - -80.6 dBc
     - -74.2 dBc
     - -71.4 dBc
     - -69.9 dBc

Its median lies within 0.6 dB of the median of the 12 transistor samples
(-80.0 dBc). Every draw meets the -60 dBc of spur_mismatch by 9.9 dB or
more. The record is doc/spur_mc.txt and its histogram is shown below.

.. figure:: spur_mc_tt.png
   :alt: Histogram of the model spur over 2000 draws with the transistor samples

   Spur over 2000 draws of the model, with the 12 transistor samples, tt
   (make spur-mc, spreads of spur, tt, 12 samples).

7.3 Reference quadrature
------------------------

A quadrature error of the reference leaves fref and 3fref alone and gives
ripple at 2fref, which the two paths no longer cancel. The locked phase
moves by half the error. The results are given in the following table
(make spur-quad at tt, model with the nominal errors and parameters of
spur, tt, 12 samples, and the transistor spur run with the ref Q source
2 degrees late, extracted detector, converters and OTA).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistor run
   * - A_2 as built
     - 0.056 mV
     - 0.057 mV
   * - A_2 with ref Q 2 degrees late
     - 0.220 mV
     - 0.216 mV
   * - Locked phase moved by
     - 1.00 deg
     - 1.02 deg
   * - Spur as built
     - -90.12 dBc
     - -90.17 dBc
   * - Spur with ref Q 2 degrees late
     - -90.09 dBc
     - -89.79 dBc
   * - Spur sensitivity over the first 2 degrees
     - 0.013 dB/deg
     - 0.19 dB/deg

A_2 grows by 0.082 mV per degree in the model and 0.080 mV per degree on
the transistors. The spur hardly moves over the first 2 degrees, because
A_1 sets it and the 2fref term still lies 2.6 dB under it at 2 degrees (on
the transistors). On the transistors A_1 also rose by 4.5% with the skew,
which the model does not show. Past about 2.5 degrees the 2fref term sets
the spur, which the model puts at -85.3 dBc at 4 degrees, -81.6 dBc at
6 degrees and -76.9 dBc at 10 degrees. It reaches -70 dBc at 22.2 degrees
of reference quadrature error and stays under -60 dBc up to 80 degrees.

8. Power
========

The power of both supplies, mean over the last 64 reference cycles of the
lock run, is given in the following table (lock bench of the CI run at
every corner, extracted detector, converters and OTA). The split by supply was taken from
the same runs' supply currents over the same window.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd
     - vdd_hv
     - Total
   * - tt
     - 13.87 mW
     - 1.63 mW
     - 15.49 mW
   * - ss_cold
     - 7.34 mW
     - 1.03 mW
     - 8.36 mW
   * - ss_hot
     - 8.10 mW
     - 1.36 mW
     - 9.45 mW
   * - ff_cold
     - 22.58 mW
     - 1.89 mW
     - 24.48 mW

The specification states power at tt while locked, where the limit is
21 mW. Note that the core draws 24.5 mW at ff_cold, which the specification
does not bound.

9. Layout and area
==================

el_qxor, el_c2c and el_ota are drawn in KLayout with the kit's PCells, and
each ends its own sign-off run with DRC, LVS and extraction. The VCO, the
dividers and the loop filter have no layout yet. The search logic goes
through the stock OpenROAD flow, whose rows are in section 4. The flow run
of the lock status change, with the fail output, gave 0.209 ns of setup
slack and 0.081 ns of hold slack at the slow and fast corners under the 5%
derate, no routing violation and 5,030 um2 of design area (search_flow,
routed logic). The areas are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Run
   * - el_qxor
     - 15,933 um2
     - sign-off run of el_qxor
   * - el_c2c
     - 1,885 um2
     - sign-off run of el_c2c
   * - el_ota
     - 21,895 um2
     - sign-off run of el_ota

The OTA's output route to the filter lies outside el_ota. A 10 fF estimate
of it sits on vf in the core's netlist, and the level that places the OTA
beside the filter must carry it (escort-lock design notes, section 6.1).
The layouts are shown below (make layout-plots, drawn GDS).

.. figure:: el_qxor_layout.png
   :alt: Layout of el_qxor

   el_qxor, drawn layout.

.. figure:: el_c2c_layout.png
   :alt: Layout of el_c2c

   el_c2c, drawn layout.

.. figure:: el_ota_layout.png
   :alt: Layout of el_ota

   el_ota, drawn layout.

The band curves of the VCO at tt are shown below (make plots, bands at tt,
schematic VCO).

.. figure:: bands_tt.png
   :alt: VCO frequency against Vctrl for the eight bands

   VCO frequency over Vctrl for the eight bands, schematic, tt.

10. Known limitations
=====================

The open items of the sign-off configuration's pending list are given in
the following table, in its own words.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Pending list
   * - phase_margin
     - best 47.44 deg at ff_cold (50.30, 51.53 and 52.14 deg at tt,
       ss_cold and ss_hot, limit 50) at the highest-Kvco point the loop
       can settle at, extracted detector, converters and OTA (CI run of
       b9fe102); three recorded attempts (escort-lock design notes,
       section 3.14): K_PD times R1 spreads 1.9 times over the corners
       because the detector's rppd tail follows vdd less a threshold,
       against a window of about 1.4 times that the filter leaves
   * - crossover
     - best 5.76 MHz at ss_hot (7.22 at ss_cold, 9.28 at tt, 11.61 at
       ff_cold, limit 8 MHz) at the lowest-Kvco point the loop can
       settle at (CI run of b9fe102); same three attempts and cause as
       phase_margin
   * - model_vctrl_low
     - best -0.003 V at ss_hot before the band-curve deck of section
       1.11 of the design notes, -0.008 V at ss_hot with it (0.064 to
       0.122 V at the other corners, limit 0 V, CI run of b9fe102) in
       the model sweep of every allowed start band, target and release
       phase from 60 to 180 degrees, with and without the start band
       rule; moving the hold to 4/9 vdd gave -0.026 V at ss_hot in the
       model
   * - lock_review_dead_divider
     - a dead or stopped divider, or a VCO that never starts, leaves
       both beat latches still, so LOCK can rise or stay high without a
       lock; a divider activity check needs the divided clock in the
       logic (escort-lock design review, K4 and R1)
   * - lock_before_settling
     - LOCK rose before Vctrl's cycle mean came within 2 mV of its
       final value at every corner, by 0.012 us at tt and ff_cold,
       0.045 us at ss_cold and 0.118 us at ss_hot (lock, CI run of
       b9fe102); the beats cannot see the tail, and a quiet count long
       enough for it would take LOCK past 0.6 us at the slow corners
       (escort-lock design notes, section 4.26)
   * - model_record_tt
     - listed miss: tests/test_model_record.py replays a recorded tt
       lock run's search in the model with its beat path, which steps
       at cycle 26 against 30.7 and accepts at 71 against 60.7 (xfail)
   * - loop_gain_kpd_secant
     - loop_ac and the model take K_PD as the secant over 80 to 100
       degrees at vdd/2, which the spur bench's phase search found 10
       to 11% below the slope at lock at tt and 26% below at ff_cold,
       so the crossover and phase margin rest on a loop gain read low
       (escort-lock design notes, section 7.3)
   * - loop_ac_every_point
     - loop_ac judges the margins at the centre point and at the two
       Kvco extremes only; with the band curves of section 1.11 of the
       design notes the worst margin at tt moved to a point with more
       capacitance on vctrl, so the margin depends on which point is an
       extreme
   * - spur_ripple_settling
     - the spur's ripple run averages periods 6 to 10, while the mean
       OTA current into the filter still rises for 10 to 12 periods
       after the start; at ss_cold the spur read -95.17 dBc and the
       same run over later windows approached -94.6 dBc, still rising,
       so the spur figures away from tt read a few tenths of a dB low
       (escort-lock design notes, section 7.2)
   * - lock_vco_offset
     - listed miss: the lock run, trapezoidal at 10 ps, runs its VCO
       5.2 MHz below the band runs at ss_cold (3.0 at tt and ss_hot,
       4.2 at ff_cold) against the 5 MHz that tests/test_lock.py
       allows, so the ss_cold Vctrl figures read about 40 to 50 mV
       high; gear at 5 ps ran 4.3 MHz slow at ff_cold at 1.8 times the
       CPU time (escort-lock design notes, section 7.10)
   * - ci_cpu_time
     - CI took 310.1 CPU minutes and 57.0 minutes on six cores on a
       clean clone (commit b9fe102), against the 200 CPU minutes in
       which two cores finish within 120 minutes; the four lock runs
       took 139.9 of them (34.1 to 35.6 minutes each) and the spur
       bench with its 12 samples 57.2; merged fingers, the trapezoidal
       rule for the band and divider decks and the powerup load cut it
       from 435.5 (escort-lock design notes, sections 7.7 to 7.9),
       while the lock transient moved to the trapezoidal rule at 10 ps
       for accuracy at the same cost (7.10); a clean-clone run pinned
       to two cores (taskset) took 144.0 minutes and 283.1 CPU minutes,
       and was still running at 120 minutes

Besides the pending list, the lock detection cannot tell a residual beat
under 12.5 MHz at the VCO from lock, so LOCK can pulse and fail then rises
(section 5.2).
