Design review
=============

The first plan of the receiver front-end was read by three reviewers, each
given only the requirements and the plan. Two of them reported, with short
ngspice runs on the kit models and the kit's rule values behind their
findings. The third, on the budgets, was stopped before it reported. A second
reading of the plan and the specification sent two more cases, which were
not simulated. A budgets review of the updated plan then found three cases,
and a review of the parts changed after it found four more. No limit was
eased for any finding.

Figures quoted below come from ``signoff run signoff/tia.toml`` and from the
sizing study's commands in ``doc/sizing.md``, all run on 2026-12-22, unless a
row names another run. Each row below names the test or run that covers the
finding. Where that test or run does not exist yet, the row says so, and the
item stands in ``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - 1
     - Wake-up. A short wake pulse leaves Cc settling through Rb, whose time
       constant is at least 15.9 ns for a high-pass corner below 10 MHz.
       With Cc left at +1.2 V in power-down against about -0.11 V in
       operation, every wake moves about 1.3 V across Cc, and the bias node
       can only slew it with the mirror current. The row would fail on an
       honest design, so the wake-switch fault could not turn a pass into a
       fail.
     - serious
     - Keep Cc near its operating voltage through power-down, or budget a
       wake current for 1.3 V times Cc and hold the one-shot long enough at
       the slowest corner. The sizing study works the charge budget.
     - Built on the schematic. Power-down leaves Cc with about 1.1 V across
       it, and the boosted bias branch with a wake switch across Rb moves
       that charge within the one-shot's window. The wake bench
       (``benches/tia_wake.sp``) passes at all seven corners, worst 14.53 ns
       at ss_cold, and the wake-switch fault (``wake_switch_minimum``) turns
       it into a failure in ``signoff run signoff/tia.toml``. The sizing
       study's wake table (``doc/sizing.md``) gives the start-up, slew and
       time constant at every corner.
   * - 2
     - Routing grid. A 0.34 um Metal1 pitch with a 0.21 um by 0.29 um Via1
       pad leaves 0.13 um between pads against 0.18 um (M1.b). The 0.51 um
       gate pitch was off the routing grids, a single-cut stack misses the
       area rules, and the n-well ring drew nSD.
     - serious
     - Metal1 pitch from the via landing, 0.39 um. Vertical grids are whole
       multiples of the gate pitch. Stack pads are grown to the minimum
       area. The n-well ring draws no nSD.
     - Built. ``signoff run signoff/primitives.toml`` checks DRC and LVS of
       a via stack on every layer pair (the ``viatest_*`` cells, two sizes
       of Metal1 to Metal2), MOS rows and both rings at two sizes, and
       inverter pairs whose gate vias sit on adjacent Metal1 tracks and
       whose output vias sit on adjacent Metal3 tracks. The grid arithmetic,
       the pad areas and the absence of nSD are unit tests
       (``tests/test_tech.py``, ``tests/test_primitives.py``).
   * - 3
     - Reference current. Iref follows (VDD - VGS)/R, so it moves by -14 %
       at ss_cold and +16 % at ff_hot, and by -21 % and +24 % at the supply
       crossings. With 5.0 mA budgeted at ff_hot, power sits at exactly
       6.00 mW.
     - moderate
     - Budget 4.6 mA (5.5 mW) at ff_hot. The sizing uses the real
       reference or compensates it for threshold.
     - Built on the schematic. The power row holds at every corner, worst
       5.50 mW at ff_hot, and the study's reference table gives Iref at every
       corner and at the 1.14 V and 1.26 V crossings (0.79 to 1.25 times its
       tt value) with the supply current of each branch.
   * - 4
     - DC stack at ``out``. At ss_cold the sink's headroom leaves about
       0.1 V for I3 times RL, so the post-amplifier gain is near 1, and the
       1.14 V crossing takes 60 mV more.
     - moderate
     - The budget is the sink staying saturated with 50 mV to spare after
       3 sigma of output spread, including the crossing. The sizing treats
       the stack as a constraint on the gain split.
     - Built on the schematic. The dc bench prints the output level at every
       corner, the output DC spread is 5.87 mV sigma over 30 samples, and the
       study's DC stack table leaves the sink 55.8 mV or more after three
       sigma, 64.5 mV at ss_cold with 1.14 V.
   * - 5
     - Floorplan. Cc was on the far side from ``in``, but one plate of Cc is
       ``in``, so the long route would add about 3.7 fF to the input.
     - moderate
     - Cc sits beside the inverter pair. Only Rb and the bias path go to the
       far side.
     - Built. Cc is the leftmost instance of the signal tier, beside the
       input inverter, with its top plate on ``in`` and a via stack beside
       the bank down to M1's gate. In ``signoff run signoff/tia.toml`` on
       2026-12-22, ``in`` carries 11.6 fF and ``n1`` 11.2 fF of extracted
       wiring, each within a factor of 2 of an estimate from its traced
       shapes (``make capacitance``), and the bandwidth after extraction is
       7.19 GHz at ss_hot. ``doc/tia_layout.md`` gives each net's share of
       the bandwidth lost to wiring. That extraction has capacitance only.
       With the wiring's resistance the bandwidth at ss_hot falls to
       5.44 GHz, which stands open (``plan:check:rc_extraction``).
   * - 6
     - Wake-up measurement. The output falls without overshoot, so one edge
       of the 1 % band is never crossed, and a measurement taking the later
       of two last crossings voids a good run. The 1 mV check against the dc
       operating point gated nothing.
     - moderate
     - The figure is the last time that the distance from the settled value
       exceeds 1 %, measured as one expression. A miss of the 1 mV check
       fails the figure itself.
     - Built for the measurement. ``horizon_rx/measure/wake.py`` takes the
       last time that the distance from the settled value exceeds 1 %, and
       fails the figure when the settled value misses the operating point
       by more than 1 mV. ``tests/test_wake.py`` holds monotonic and
       overshooting outputs with hand-calculated figures, a plateau just inside and
       just outside the band, the 1 mV check on both sides, an unsettled
       output and missing or garbled outputs. An output that ends more than
       1 mV from the operating point reads as the whole run after pd fell,
       so the figure fails rather than going missing. The wake bench runs it
       through ``horizon_rx/measure/wake_runs.py`` at every corner.
   * - 7
     - The specification plants an undersized enable switch, and the plan
       planted the wake switch instead. A minimum enable switch cuts Iref by
       42 % at tt and may still pass the wake row.
     - moderate
     - Both faults are planted against ``spec:wakeup``. If the enable-switch
       fault does not fail on the honest design, it stays as a listed miss,
       and the design is not weakened to catch it.
     - Both faults are planted against ``spec:wakeup`` in
       ``signoff/tia.toml``. The wake-switch fault fails it (181.66 ns at
       ss_cold in run W, ``signoff run signoff/tia.toml`` on 2026-12-24). The
       enable-switch fault is not caught: the wake-up holds with it
       (17.71 ns at ss_cold in the fault stage of run V, the same run on the
       same layout that day), and it stands in ``signoff/pending`` as
       ``tia:faults:enable_switch_minimum``. A second entry with the same
       patch fails ``spec:bandwidth`` (6.63 GHz at ss_hot, run W).
   * - 8
     - One missing contact in an rppd head adds about 17 ohm and keeps Rf
       connected, and LVS does not compare resistor bodies, so that fault
       would pass LVS.
     - moderate
     - The patch removes every cut at one end of Rf, so the net opens.
     - Built. The fault ``rf_contact_open`` in ``signoff/tia.toml`` drops
       every contact cut under Rf's head on ``n1`` from the block's layout,
       and LVS of ``tia`` fails with 20 nets in the layout against 19 in
       the schematic. The library's own fault ``rppd_contact_open`` removes
       the top bar of every unit and fails LVS of the Rf array cell in
       ``signoff run signoff/primitives.toml``.

A kit trap found on the way is covered as well. ``sg13_lv_pmos`` drawn as one
finger wider than about 12 um gives a current density about 40 times too low
in the kit model. The MOS row refuses fingers over 10 um, and
``tests/test_primitives.py`` holds a case at 10 um and one just over it.

Second review
-------------

These two cases came from reading the plan, without simulation. Both concern
the bias path, and both are now covered by runs on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 32 28

   * - No.
     - Case
     - Rule for the design
     - Status
   * - 1
     - A short pd pulse can end before the one-shot's delayed input trips, so
       no wake pulse follows it. The bias node has meanwhile moved by 0.3 V
       or more and the M2 gate by about 0.14 V through Rb, which then takes
       about 60 ns to return. The wake bench starts from a settled power-down,
       so it cannot see this.
     - The one-shot arms as soon as pd rises and times out only after pd
       falls. The wake bench also starts powered up, raises pd for 2, 5, 10
       and 20 ns, and reports the worst.
     - Built. The one-shot's capacitor is precharged to ``vdd`` while pd is
       high, strongly enough that a 2 ns pulse gets the whole window. The
       wake bench's runs from the powered-up state with pd high for 2, 5, 10
       and 20 ns pass at every corner within 0.2 ns of the run from a
       settled power-down.
   * - 2
     - Neither way of restoring Cc works as planned. A precharge that keeps
       the voltage across Cc cannot turn every device off, because any pair
       of levels on ``in`` and the M2 gate leaves M1, M2 or M3 conducting. A
       boosted bias branch settles Cc at a gate-source voltage about 60 mV
       too large, and that error then leaves through Rb in about 50 ns.
     - No precharge. While the branch is boosted, diode width is switched in
       with the added current, so the bias voltage equals its settled value
       when the wake switch opens.
     - Built. There is no precharge. The boost switches two more copies of
       the sink unit and of the diode at their gates, and the study's diode
       table holds the boosted diode voltage within 0.2 mV of its settled
       value at every corner, against about 200 mV with the sink boosted
       alone.

Budgets review
--------------

One reviewer recomputed the budgets of the updated plan with short ngspice
runs. Each case was taken into the sizing study, and the run that covers it is
named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - With the first plan's gain split the back end must add about 5.3 dB,
       and driven from an ideal source at ``n1`` it reached only 7.1 GHz at
       ss_cold.
     - serious
     - The gain moved into the input stage, current went to the follower,
       and M3 carries an RC source degeneration. The back end now adds 0.1
       dB to 0.6 dB and reaches 12.8 GHz or more alone, so the input stage
       holds the bandwidth.
     - The study's back-end table at every corner (``python -m
       horizon_rx.sizing.study backend``), and ``spec:bandwidth`` on the
       schematic, 7.89 GHz at ss_hot and 8.38 GHz at ss_cold against the
       7.8 GHz budget.
   * - 12
     - A mirror copy at L 0.13 um follows its drain voltage, so adding
       currents by width ratio understated the power.
     - serious
     - Every mirror unit is at L 0.5 um, and the supply current is
       predicted from each branch simulated apart at its own drain voltage
       with the real reference.
     - ``tests/test_sizing_predict.py`` compares the predicted total at
       ff_hot with the operating point of the generated netlist, 4.571 mA
       against 4.581 mA, and fails beyond 5 % either way, with cases at
       4.9 % and 5.1 %. ``spec:power`` holds at every corner.
   * - 13
     - The wake budget counted ln(100), but the band is 1 % of the output
       bias and a gate error reaches the output with a gain of about 1.5.
     - serious
     - The study's wake table gives start-up, slew, time constant, E0 and
       the window at every corner, and predicts the wake-up from them.
     - The study's wake table, whose prediction agrees with the wake bench
       within 1 % at tt and within 2 % at every other case.

Review of the changed parts
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The first degenerated chain missed 7.8 GHz at ss_hot and at ss_cold
       with 1.14 V, and 48 dBOhm at ff_hot and with ss MOS and bcs passives.
     - serious
     - A point is accepted only where all five cases meet their budgets on
       the schematic. Rs is an rppd of RL's width. gm3 Rs stays 0.76 to
       0.84, because a larger Rs would take the sink's headroom, so the gain
       is about 8 dB under RL/Rs, and it moves 0.63 dB over the five cases.
     - The study's degeneration table: 8.38, 7.89 and 7.96 GHz, and 48.73 and
       48.32 dBOhm, all met.
   * - 15
     - Noise was worst at ff_hot, where the degenerated chain integrated
       2.20 uA to its own bandwidth.
     - serious
     - Noise is budgeted at 2.0 uA at ff_hot, integrated to each corner's
       own bandwidth and split by source.
     - The study's noise table, 1.69 uA at ff_hot, with Rf and the input
       pair the largest shares, and ``spec:noise`` on the schematic. The
       sizing's noise equation agrees with ``.noise`` within 4 % at tt in
       ``tests/test_sizing_predict.py``.
   * - 16
     - The wake switch's opening kicks the output past the band and leaves a
       pedestal on the M2 gate, so the one-shot's window must be bounded on
       both sides.
     - moderate
     - The window is set by Ct discharged by one mirror unit, so it follows
       the reference, and it is drawn as transistors and MIM capacitors. The
       kick recovers within 0.23 ns, and the pedestal is part of E0.
     - The study's wake table at every corner and at ss_cold and ff_hot
       with 1.14 V and 1.26 V checks that the window outlasts the settling
       and ends before 20 ns less the recovery, worst 15.31 ns at ss_cold
       with 1.14 V. The ramp bench (``wake_ramp`` in
       ``signoff/tia_extra.toml``, outside CI) shows the one-shot firing
       after a 10 ns supply ramp, and the dc bench's power-down current
       (1.86 uA at ff_hot) includes the one-shot.
   * - 17
     - Series switches or unit fingers of another width in the switched
       diode and sink leave up to 26 mV of error.
     - moderate
     - The boost copies are the sink's and the diode's own unit fingers,
       switched at their gates.
     - ``tests/test_sizing_diode.py`` holds the boosted diode voltage within
       0.5 mV of its settled value at every corner (worst 0.2 mV at ff_hot),
       as does the study's diode table.

Review of the interconnect change
---------------------------------

The first layout met the bandwidth with the wiring's capacitance alone and
missed it by 22 % with its resistance as well. The plan was changed to sign
off with resistance, to draw the supplies as a mesh and the current paths as
cut arrays, and to check current density and the kit's interconnect
corners. One reader read the change against the first layout's figures,
with calculations from the kit's Magic rules and process specification.
The figures below come from ``signoff run signoff/tia.toml`` on 2026-12-23
with ``parasitics = "rc"``, on the layout with the mesh, and from the make
targets named in each row, run on that run's folder the same day.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - Every bench on the netlist with resistance does not fit CI. One wake
       run took 8 minutes of one core, and the benches and faults added up
       to 64 to 112 minutes on two cores.
     - serious
     - The wake bench's pulse runs start 2 ns into the run and end 60 ns
       after pd falls, with the settled level from the deck's own operating
       point. The 300 ns run keeps the 1 mV check. The supply-ramp run and
       the long form of the bench moved to ``signoff/tia_extra.toml``,
       outside CI. The wake and eye decks solve with KLU, and the eye runs
       end where its fold stops reading.
     - The section "CI time with the wiring's resistance" of
       ``doc/tia_layout.md`` gives the minutes per bench and per fault from a
       two-core run, and the short bench's wake figure against the long
       one's at ss_cold (18.3797 ns in both).
   * - 19
     - The bandwidth budget does not close. With a 5 % loss to resistance
       the first layout reached 6.83 GHz at ss_hot, and cut arrays grow 1.8
       to 2.7 times at the high interconnect variant.
     - serious
     - The budget is chained at the high variant and 85 C. The mesh and the
       wide DC paths are drawn in this step, and the signal tier's wiring
       and the sizing follow.
     - Met at the typical variant in run U (``signoff run
       signoff/tia.toml`` on 2026-12-23 at commit 6316890): 7.11 GHz at
       ss_hot with R and C, after 5.71 GHz on the layout with the mesh.
       ``make interconnect`` on run U's folder gives 7.06 GHz at ss_cold and
       6.69 GHz at ss_hot at the high variant, and the second stands in
       ``signoff/pending``.
   * - 20
     - The current-density check cannot read signoff's netlist, whose
       resistors are reduced to device terminals and carry no single wire's
       current.
     - serious
     - The check solves the project's own network of the built layout at
       ff_hot, with the terminal currents of an operating point and the
       process specification's limits per cut and per width. M1's and M2's
       columns carry Metal2 and a cut at every 0.41 um, and M2 is drawn in
       eight fingers so that each column carries 0.56 mA.
     - ``make current-density``, with ``tests/test_current_density.py``:
       no item over its limit, the worst a Metal1 column of M2 at 80 %. The
       fault ``input_supply_single_cut`` puts 2.25 mA on one cut (564 %) and
       fails it.
   * - 21
     - The interconnect-corner check's own extraction is not signoff's
       netlist at another variant, since Magic's resistance extraction
       counts coupling a second time.
     - serious
     - The check reports signoff's figure plus the difference of its own
       two runs, each with capacitors from a capacitance-only extraction of
       the same variant.
     - ``make interconnect``: its typical run gives 5.706 GHz at ss_hot
       against signoff's 5.707 GHz, and ``tests/test_interconnect.py`` holds
       it and the tt power within 2 %.
   * - 22
     - A rule of 2.3 ps per signal net passes the failing first layout,
       because a wire in series with a low driving resistance adds to that
       node's own time constant.
     - serious
     - The rule is a resistance allowance per net, measured between kept
       terminals of the reduced netlist.
     - ``make source-wiring`` measures the supply and source paths (M1 0.95
       ohm, M2 1.19 ohm, the sink 1.36 ohm, M3 to Rs 2.22 ohm and to Cs 1.92
       ohm). ``make signal-nets`` measures each signal net's kept paths and
       wiring capacitance against its allowance. On run U g2 (9.5 ohm) and
       out (2.1 ohm) meet their resistance allowances, and the other nine
       allowances stand in ``signoff/pending`` with their figures.
   * - 23
     - The supply mesh breaks the layout test that nothing crosses in or
       n1.
     - moderate
     - Supply straps on Metal5 and TopMetal1 may cross in and n1.
     - ``tests/test_tia_layout.py`` allows only those crossings, and
       ``make capacitance`` lists each net's coupling.
   * - 24
     - gm R of at most 0.02 cannot hold for M3, whose gm3 Rs is about 0.8 by
       design, and M4's source is out.
     - moderate
     - The rule covers the wiring only, from M1's and M2's sources to the
       pins, from M3's sources to Rs and Cs, and from the sink's sources to
       vss.
     - ``make source-wiring ir-drop`` at tt on run U's folder: gm R 0.0125
       (M1), 0.0083 (M2), 0.0194 and 0.0101 (M3's loops through Rs and
       through Cs to the vss pin) and 0.0101 (the sink), and at most 2.5 mV
       of drop at any source.
   * - 25
     - Powered down, M1 carries only leakage and the input impedance rises
       to tens of kilohms, which a model compared only powered up never
       checks.
     - moderate
     - The model is compared in both modes, with 100 fF and 200 fF at in.
     - Not built yet. It belongs to the hand-over views' step. The model in
       ``veriloga/tia.va`` is fitted to run W of 2026-12-24 and compared
       powered up only.

Review of the plan after the supply mesh
----------------------------------------

The layout with the supply mesh met every row but the bandwidth with R and
C. One reader read the plan's budgets against that layout's shorting and
removal study and found five serious faults, all taken into the plan. The
last column gives where each is now covered, from run U (``signoff run
signoff/tia.toml`` on 2026-12-23 at commit 6316890) and the make targets on
its folder.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - The budget joined its capacitance-only figure and its resistance loss
       with "or" where the chain is a product.
     - serious
     - Both figures must hold, as a product, at the high variant.
     - ``spec:bandwidth`` meets 7 GHz at every corner in run U (7.11 GHz at
       ss_hot), and ``make interconnect`` gives 6.69 GHz at ss_hot at the
       high variant, which stands in ``signoff/pending``. The loss to
       resistance is 3.3 % to 4.4 % of the capacitance-only bandwidth
       (``doc/tia_layout.md``, section The sizing trade and run U).
   * - 27
     - The 7.9 GHz capacitance-only figure had no measured support.
     - serious
     - Capacitance is held net by net to the removal study's ranking, and
       the sizing trade is counted at about 0.4 GHz at most.
     - ``make signal-nets`` holds each net's wiring capacitance against an
       allowance from the study in the document Signal nets of the
       front-end. The capacitance-only bandwidth at ss_hot is 7.36 GHz, and
       the two sizing trades bought 0.20 GHz.
   * - 28
     - The transimpedance headroom was overstated, because 0.9 dB of it came
       from the wiring of in in series with Rf.
     - serious
     - The headroom for the sizing trade is taken without that wiring.
     - The trade held 47 dBOhm with in's wiring shorted. Run U gives
       47.07 dBOhm at ff_hot and the crossing run 46.72 dBOhm with ss MOS
       and bcs passives (``doc/sizing.md``).
   * - 29
     - The per-net resistance allowances came from scaling the first layout
       and did not follow today's sensitivities, and g2 had none.
     - serious
     - About 4 ohm on in, 2 ohm on n1 and on each source loop, 4 ohm on n2
       and out and 10 ohm on g2, and the source-wiring check covers the
       whole bypass loop.
     - ``make signal-nets`` and ``make source-wiring``, with their tests.
       The measured slopes are in the document Signal nets of the front-end.
   * - 30
     - The T-coil gate named no interconnect variant and no meaning for an
       attempt.
     - serious
     - An attempt is a committed change with its predicted gain and a whole
       sign-off with resistance and the interconnect-corner check.
     - The attempts are recorded in ``doc/tia_layout.md``, section Attempts
       to meet the bandwidth after extraction. The typical variant holds
       7 GHz at every corner and the high variant misses at ss_hot, so the
       gate's second condition fires and the T-coil stays the first part of
       the next release.


Wake-up under mismatch
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - Under mismatch the boost copies moved pb as the window closed,
       leaving M2's gate off for up to 45 ns at tt.
     - serious
     - The boost ends on its own one-shot, half way.
     - Row ``wakeup_mc``; fault ``boost_ends_with_window``.
