Design review
=============

The first plan of the receiver front-end was read by three reviewers, each
given only the requirements and the plan. Two of them reported, with short
ngspice runs on the kit models and the kit's rule values behind their
findings. The third, on the budgets, was stopped before it reported, so the
budgets have not had a second reader yet. A second reading of the plan and
the specification sent two more cases, which were not simulated. No limit
was eased for any finding.

Each row below names the test or run that covers the finding. Where that
test or run does not exist yet, the row says so, and the item stands in
``signoff/pending`` under the key given.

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
     - Not built yet. The wake bench at all seven corners, the wake-switch
       fault, and the time constants in the sizing study
       (``tia:spec:wakeup``, ``tia:faults:wake_switch_minimum``,
       ``plan:study:sizing``).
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
     - Not built yet. The power row at all corners and the reference current
       at every corner and crossing (``tia:spec:power``,
       ``plan:study:reference_current``).
   * - 4
     - DC stack at ``out``. At ss_cold the sink's headroom leaves about
       0.1 V for I3 times RL, so the post-amplifier gain is near 1, and the
       1.14 V crossing takes 60 mV more.
     - moderate
     - The budget is the sink staying saturated with 50 mV to spare after
       3 sigma of output spread, including the crossing. The sizing treats
       the stack as a constraint on the gain split.
     - Not built yet. The dc bench at every corner, the output DC spread row
       and the DC stack table of the sizing study (``tia:spec:vout_dc_spread``,
       ``plan:study:sizing``, ``plan:run:crossings``).
   * - 5
     - Floorplan. Cc was on the far side from ``in``, but one plate of Cc is
       ``in``, so the long route would add about 3.7 fF to the input.
     - moderate
     - Cc sits beside the inverter pair. Only Rb and the bias path go to the
       far side.
     - Not built yet. The extracted capacitance of ``in`` and ``n1`` in the
       datasheet and the bandwidth row after extraction
       (``tia:spec:bandwidth``, ``plan:run:extraction_comparison``). The
       cap_cmim bench (``benches/cmim_cap.sp``) shows the bottom plate
       loading the substrate about twice as much as the top plate, so the
       top plate will be ``in``.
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
       output and missing or garbled outputs. The wake bench that will run
       it is not built yet (``tia:spec:wakeup``).
   * - 7
     - The specification plants an undersized enable switch, and the plan
       planted the wake switch instead. A minimum enable switch cuts Iref by
       42 % at tt and may still pass the wake row.
     - moderate
     - Both faults are planted against ``spec:wakeup``. If the enable-switch
       fault does not fail on the honest design, it stays as a listed miss,
       and the design is not weakened to catch it.
     - Not built yet (``tia:faults:enable_switch_minimum``,
       ``tia:faults:wake_switch_minimum``).
   * - 8
     - One missing contact in an rppd head adds about 17 ohm and keeps Rf
       connected, and LVS does not compare resistor bodies, so that fault
       would pass LVS.
     - moderate
     - The patch removes every cut at one end of Rf, so the net opens.
     - Not built yet (``tia:faults:rf_contact_open``). The rppd array that
       Rf is drawn from is built, with one contact bar on each head, so the
       patch will remove that bar at one end. The library's own fault
       ``rppd_contact_open`` already removes the top bar of every unit and
       fails LVS of the Rf array cell in ``signoff run
       signoff/primitives.toml``.

A kit trap found on the way is covered as well. ``sg13_lv_pmos`` drawn as one
finger wider than about 12 um gives a current density about 40 times too low
in the kit model. The MOS row refuses fingers over 10 um, and
``tests/test_primitives.py`` holds a case at 10 um and one just over it.

Second review
-------------

These two cases came from reading the plan, without simulation. Both concern
the bias path, which is not built yet, so neither has been run. The rule each
one sets is written into the bias path's description below, and each stands
in ``signoff/pending``.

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
     - Not built yet (``plan:case:short_pd_pulse``).
   * - 2
     - Neither way of restoring Cc works as planned. A precharge that keeps
       the voltage across Cc cannot turn every device off, because any pair
       of levels on ``in`` and the M2 gate leaves M1, M2 or M3 conducting. A
       boosted bias branch settles Cc at a gate-source voltage about 60 mV
       too large, and that error then leaves through Rb in about 50 ns.
     - No precharge. While the branch is boosted, diode width is switched in
       with the added current, so the bias voltage equals its settled value
       when the wake switch opens.
     - Not built yet (``plan:case:cc_restore``).

Bias path rules carried forward
-------------------------------

The bias path will be built with these rules, which come from the two
reviews together:

* Cc is restored by a boosted bias branch, never by a precharge from a
  replica, and the diode width is scaled with the boost current.
* The one-shot arms on the rising edge of pd and holds for at least five
  fast time constants after pd falls, at the slowest corner.
* The wake bench covers both a settled power-down and short pd pulses from
  the powered-up state.
