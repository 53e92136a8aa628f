=============
Design review
=============

The DAC so far consists of its cascoded unit source, drawn from the kit's
PCells by ``cirmap/blocks/dac/unit.py``, its current-source array
``dac_array``, drawn by ``cirmap/blocks/dac/array.py`` and proved
common-centroid from its GDS by ``cirmap/checks/centroid.py``, and its
current-steering core as a schematic from ``cirmap/blocks/dac/core.py``. ``dac_unit`` is one LSB cell
of sg13_hv_pmos 0.6 um by 10 um on one cascode of 0.5 um by 1 um, with its
n-well tie. ``dac_unit8`` is the thermometer unit, eight LSB cells on one
cascode, and ``dac_unit8_w0p6l10_w4l0p5`` the mirror's reference unit with
a 4 um by 0.5 um cascode. All three are signed off for DRC, LVS and
extraction in ``signoff/dac.toml``. ``dac_core`` holds the 34 units, their
switch pairs in a quiet well fed by ``dac_well_supply``, and the
stacked-diode mirror ``dac_mirror``, whose bias reaches the array through
about 1.1 MOhm and is decoupled to VDD. The mirror, the well supply with
its clamp and both banks are drawn and signed off alone. The ``unit``, ``unit8``, ``mirror``,
``core`` and ``powerup`` benches run at tt, ss and ff, the first three on
the extracted cells and the last two on the core's schematic. The study *DAC core:
topology, bias and headroom* holds the figures that the rows below cite.

The tables below give each finding of *Design review of the architecture*
with its failing case, its severity, the fix that *CIRMAP architecture* now
carries and the test or run that covers it. Where the covering part is not
built yet, the row names the key in ``signoff/pending`` that holds it.

Findings on the plan
====================

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 12 28

   * - finding
     - severity
     - failing case
     - fix
     - section of *CIRMAP architecture*
     - covered by
   * - 1
     - serious
     - Read data bits settle at different times, because a read bit line
       that discharges resolves later than one that stays high. At the sine
       table's MSB carry (121 to 128) a 2 ns skew at ss makes a combinational
       DAC show 0 or 249 for a moment, near -48 dBc at 1 MHz before the
       filter, and the settling row with ideal D cannot see it.
     - The decoder outputs pass through 34 retiming latches at 1.2 V before
       the level shifters. The latches are open while CLK is low, so all
       units switch together at the falling edge, and the DC benches hold
       CLK low. Read data and decoder must settle within 7.8 ns at ss.
     - Slave DAC (Interface, Budgets)
     - Not built yet. The DAC transient with D bits skewed by 2 ns before
       the falling edge is held by ``unbuilt:dac:skew_bench``. The tile
       transient at ss over entries 126 to 1 and 63 to 66 is held by
       ``unbuilt:dds:tile``.
   * - 2
     - serious
     - The opened cascode gate was meant to fail the 10 kHz output
       resistance row. Under rshunt the gate falls to 0 V and the cascode
       goes into triode, but the 10 um LSB cells alone still give 34 to
       52 MOhm for all 255, so the 10 MOhm row passes and one opened gate
       only moves it from 40 to 35 MOhm.
     - A locked row, ``rout_dc``, requires a DC output resistance of at
       least 2 GOhm. One unit without its cascode brings the array under
       (255 / 8) x 52 MOhm = 1.7 GOhm at every corner. One fault puts a
       unit's cascode gate on a net of its own in both views, and a second
       cuts VBC at the bank. The intact figure of 2.7 GOhm at ss did not
       reproduce. With today's cascode the lumped schematic reads 1.68 GOhm
       at ss, which finding 12 takes up.
     - Slave DAC (Budgets), Verification
     - Partly built. On the schematic core, ``python3
       benches/dac/studies/core_topology.py rout`` reads 8034, 3071 and
       9499 MOhm intact at tt, ss and ff, 1337, 861 and 1616 MOhm with one
       unit's cascode gate open, and 50, 37 and 61 MOhm with VBC cut at the
       bank, each beside its hand figure in the study.
       ``tests/test_core_study.py`` holds the open gate under 2 GOhm and the
       intact core over it at tt. The faults against ``spec:rout_dc`` on
       the extracted DAC are held by
       ``unbuilt:dac:fault_open_cascode_gate``,
       ``unbuilt:dac:fault_open_cascode_bias`` and ``dac:spec:rout_dc``.
   * - 3
     - serious
     - The 256-code sweep that checks the superposition was planned without
       mismatch, where all units are equal and DNL and INL are a few
       thousandths of an LSB. A factor of 2, a wrong line or a flipped sign
       in the post script would stay inside the planned 0.05 LSB.
     - The sweep is compared code by code within 0.01 LSB on one fixed-seed
       mismatch sample at tt (DNL near 0.1 LSB, INL near 0.25 LSB), and on
       the halved-W copy, whose hand value is -4.05 LSB. The post script is
       tested with a synthetic 4-LSB unit placed early and late.
     - Verification
     - Not built yet. The comparison in CI and the post script's unit tests
       belong to the ``op`` bench and are held by ``dac:spec:dnl`` and
       ``dac:spec:inl``. The halved-W copy is held by
       ``unbuilt:dac:fault_halved_thermometer_w``.
   * - 4
     - serious
     - Halving a 0.5 um LSB cell asks the pmosHV PCell for 0.25 um, and the
       PCell prints a warning and draws its 0.30 um minimum instead. LVS on
       the faulted copy then crashes instead of catching the fault, or the
       unit loses 31 % of its current instead of 50 %.
     - LSB cells are 0.6 um by 10 um, so half a cell is the kit's minimum
       width (10 um is the longest L the models cover). ``devices.py``
       raises an error for any W or L under the kit minimum, read by rule
       name.
     - Slave DAC (Segmentation and cells)
     - Partly built. The unit test
       ``tests/test_devices.py::test_width_under_minimum_refused`` asks
       ``devices.py`` for a 0.25 um pmosHV and must get an error that names
       the kit minimum ``pmosHV_minW`` of 0.30 um. The same test has
       0.30 um accepted. The fault entry with LVS clean on the faulted copy
       is not built yet and is held by
       ``unbuilt:dac:fault_halved_thermometer_w``.
   * - 5
     - serious
     - The ripple budget counted each crossing at face value, but a
       crossing on VBP or VBC weighs about 3.5 at 1 MHz through the 255/32
       mirror, and a 1 MOhm and 1 pF well filter still passes 16 %. Adding
       5 fF from VBC to VSS takes the unwired equivalent from 0.08 % to
       0.13 or 0.14 %.
     - VBP and VBC are decoupled to VDD with about 5 pF and 2 pF of MOS
       capacitance and shielded with VDD. The switch well's filter uses a
       pseudo-resistor and has its corner under 16 kHz. The equivalent then
       reads 0.05 to 0.065 %.
     - Slave DAC (Segmentation and cells, Budgets)
     - Partly built. The ``core_ripple`` row runs the schematic core with
       5 fF from each bias net to VSS at tt, ss and ff in every signoff run
       and must read 0.1 % or less (0.045, 0.044 and 0.047 %). The study
       rebuilds the plan's ripple table at three corners and compares the
       crossings' share with a hand weight. The ``ripple`` row on the
       extracted DAC is held by ``dac:spec:ripple``.
   * - 6
     - serious
     - The CI time was assumed rather than measured. Scaled from the plan's
       own rates, the ``rf16x8`` pattern test needs about 18 minutes a
       corner, Magic 7 to 11 minutes each for ``rf128x8`` and the tile, and
       the whole check about 100 minutes on two cores.
     - Every bench is timed on two cores (``taskset -c 0,1``) when it is
       written, and the budget is rewritten from those figures. The pattern
       test starts from ``.ic``, the three configurations run together, and
       each bench has a ``minutes`` bound.
     - Build and CI
     - Partly built. The timing table in the Timing section of the README
       comes from a whole ``.ci/run`` on eight cores and from one pinned
       with ``taskset -c 0,1``. The benches that the finding names are not
       built yet. The ``rf16x8`` pattern test is held by ``unbuilt:regfile:pattern_bench``,
       and the Magic runs on ``rf128x8`` and the tile by
       ``unbuilt:regfile:rf128x8`` and ``unbuilt:dds:tile``.
   * - 7
     - minor
     - With wildcard pending rows such as ``dac:spec:*``, a row that once
       passed can fail again while the verdict still reads OPEN.
     - The pending list holds one key for each unmet row once its bench
       runs. A key is removed in the landing where its row first passes,
       and the locked list narrows at each review.
     - Build and CI
     - Partly built. The DAC's rows stand in ``signoff/pending`` one key
       each, and the unit bench's own rows are on no pending row, so a miss
       of either fails CI. A copy with the halved-W patch must give SIGNOFF
       FAIL once ``spec:dnl`` is met. It is held by
       ``unbuilt:dac:fault_halved_thermometer_w`` and ``dac:spec:dnl``.
   * - 8
     - minor
     - The centroid check would take in each unit's cascode, because its
       source is on the S net too. The cascode sits outside the array and
       shifts every unit's centroid by 1.5 um or more, so a correct DAC
       fails.
     - The check selects the transistors whose gate is on VBP and whose
       diffusion is on a unit's S net, and requires exactly 8 for each
       thermometer unit.
     - Verification
     - ``tests/test_centroid_cases.py``: a small generated array (6 x 4
       core, units of 8, 8, 4, 2 and 1) with a cascode on VBC outside the
       ring on every S net passes, each net showing one device left out
       by its gate, and the same array with a ninth device on S0 fails
       with ``S0: 9 LSB cells, not 8``. ``make check-centroid`` runs the
       check on ``dac_array`` in CI, and the ``unit_off_centre`` fault in
       ``signoff/dac.toml`` must make it fail.
   * - 9
     - minor
     - The datasheet comes from the measured table, which only the signoff
       run writes, after ``make``. Under ``[[rebuilt]]`` it either fails
       every run or is compared with its own committed copy, so a moved
       figure goes unnoticed.
     - Datasheets are written after the runs from their measured tables,
       and ``make check`` fails when they differ from the committed copies.
       Datasheets are kept out of ``[[rebuilt]]``.
     - Library, Build and CI
     - Not built yet. A committed datasheet with one figure moved by 1 %
       must fail, and so must a missing report. Both are held by
       ``unbuilt:views:dac_datasheet``.
   * - 10
     - minor
     - The Pelgrom budget left out the kit's 3 nm width term (0.6 % at
       0.5 um) and used a gm/Id of 5 /V, where the kit gives 5.9, 4.7 and
       7.0 /V at tt, ss and ff. Its prediction could be up to half too low,
       so the 40-sample check would fail.
     - The budget includes the width term and takes gm/Id from the
       operating point at each corner.
     - Slave DAC (Budgets)
     - ``cirmap/sizing/pelgrom.py`` includes the width term and takes
       gm/Id from an operating point at each corner
       (``tests/test_pelgrom.py``). ``make check`` holds its prediction
       within 25 % of the ``unit_mismatch`` row, 40 samples of the unit
       bench at tt, ss and ff, by ``cirmap/sizing/montecarlo.py``
       (``tests/test_montecarlo.py``). The same check runs the case at
       0.3 um on ``dac_unit_w0p3l10_w0p5l1`` (``unit_narrow_mismatch``).
       It reads 23 to 25 % under the prediction and misses by 0.2 % at tt,
       which stands as ``miss:pelgrom:unit_narrow_mismatch:tt``. Every
       figure of both rows lies under its prediction, so the width term
       looks too heavy at narrow W.
   * - 11
     - minor
     - The 500 kHz budget counted only the switch drains and the route. The
       ON switches are in deep triode, so the cascode drains, the overlaps
       and the switch channels also load OUTP, and with 1/0.4 um switches
       and a 40 fF route the figure is 1.84 MOhm at ss.
     - The cascode drains are counted with OUTP, the switches are of
       minimum size, and the bias is decoupled as in finding 5. The
       equivalent then reads 3.65 MOhm.
     - Slave DAC (Budgets)
     - Partly built. The ``core_zout_500k`` stretch row reads 7.38, 6.82
       and 7.14 MOhm on the schematic core at tt, ss and ff, and ``python3
       benches/dac/studies/core_topology.py zout`` sets a hand sum of the
       capacitance on the cascode drains and OUTP beside it (41 to 43 fF,
       7.3 to 7.7 MOhm). The ``zout_500k`` row on the whole DAC is held by
       ``unbuilt:dac:top``.

Second review of the plan
=========================

Three more cases were found by reading *CIRMAP architecture* a second time.
Cases a and c were then shown with short schematic runs, which are written
up in the study *Second review cases: IREF capacitance and the VDDL rail*.
Case b needs the register file and was not simulated. The parts that the
cases concern are not built yet, so each row gives the rule that the part's
description must now carry and the pending key that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 36 20

   * - case
     - failing case
     - status
     - rule
     - pending key
   * - a
     - The mirror's diode node is a bias node, so the master DAC and its
       wire on IREF (say 100 fF to VSS) inject VDD ripple that the array
       copies. At 1 MHz and 100 mV that is about 63 nA through 100 fF.
       Weighted by the mirror, roughly 1.5 to 1.9 once the LSB gates shunt
       it, this comes to around 0.5 % of full scale against the 0.1 %
       ripple limit. Even 32 fF draws 20 nA, which is the whole budget
       before the mirror weight.
     - Held. The lumped core of
       ``benches/dac/studies/iref_capacitance.py`` exceeds the 0.1 % limit
       at tt, ss and ff with 100 fF on IREF and meets it with 1 MOhm between
       the reference diodes and the array gates. The figures are in the
       study. The mirror is not built yet.
     - The DAC states the largest IREF capacitance to VSS that it
       tolerates. A series resistance is placed between the reference
       diodes and the array bias gates, and the array side is decoupled to
       VDD. The ripple study is run with that capacitance on IREF.
     - ``mirror_ripple`` and ``mirror_ripple_fast`` on the drawn mirror
       with 100 fF on IREF, and the project's own row
       ``miss:dac:iref_capacitance`` for the strict expected failure in
       ``tests/test_studies.py``.
   * - b
     - No planned run writes the 128 x 8 product array, because only
       ``rf16x8`` gets the pattern test. A write-enable delay that suits a
       4-bit decoder can be too short for the 7-bit one, so back-to-back
       writes to rows 5 and 6 can overwrite row 5. A miswired WA[6:4] also
       passes LVS, because netlist and layout come from one description.
     - Not simulated, because the register file is not built yet.
     - A transient runs on the extracted ``rf128x8`` at tt, ss and ff. It
       makes back-to-back writes of opposite data to addresses that toggle
       every address bit and then reads them back. The word lines must
       open only after the decoder has settled.
     - ``unbuilt:regfile:rf128x8``
   * - c
     - The coupling bench can read zero whatever the layout, because VDDL
       has no supply impedance. An ideal 1.2 V source does not move, so no
       current flows through the coupling capacitance and ``error_lsb``
       stays near 0.
     - Held. In ``benches/dds/studies/vddl_rail.sp`` an ideal source
       does not move under a 1 mA, 1 ns burst, while a rail fed through
       1 Ohm and 1 nH with 100 pF moves as the hand figure in the study
       says, and so does the bias node. ``tests/test_studies.py`` checks
       both against the hand figures. The coupling bench is not built yet.
     - VDDL and VSS are fed through a stated supply impedance with the real
       on-chip decoupling. The bench checks that the rail moves as a hand
       calculation predicts, and that a known capacitor added from VDDL to
       VBP gives the expected OUTP error.
     - ``unbuilt:dds:coupling_bench``

Review of the unit source
=========================

A second review read the landed foundation and unit source against the
plan. It ran the unit bench, a second method for the output resistance, the
8-cell unit and the lumped core of the IREF study. The plan now carries the
fix of each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 12
     - critical
     - With the 0.5 um by 1 um cascode on a stacked-diode bias, one 8-cell
       unit at ss, 125 C and 3.0 V has its cascode only 0.14 V above
       saturation and reads 52 GOhm. 34 such units fall under the 2 GOhm
       ``rout_dc`` row. The single-cell bench's 350 GOhm bound would allow
       1.37 GOhm for 255 cells, so no row saw it.
     - The 8-cell unit is benched against 68 GOhm (2 GOhm x 34) at every
       corner. The sizing study of the DAC core chooses the cascode and its
       bias and records each attempt.
     - The ``unit8_rout_dc`` row in ``signoff/dac.toml`` on the extracted
       ``dac_unit8``. With a reference copy of the array's own unit it read
       256, 52.3 and 333 GOhm at tt, ss and ff and stood in
       ``signoff/pending``. The sizing study gave the mirror a 4 um by
       0.5 um reference cascode, and the row, now mirrored from that
       reference, reads 245, 121 and 293 GOhm and is met.
       ``tests/test_unit8_bench.py`` compares the AC figure with the hand
       formula within 2 % at tt and ss. The crossings are written beside
       the row, and ``benches/dac/studies/cascode_bias.py`` runs all 27
       points of process, temperature and VDD.
   * - 13
     - high
     - Neither unit cell can be the array tile. ``dac_unit`` carries its own
       cascode and tap. ``dac_unit8`` gives the cell that shares its
       diffusion with the cascode a drain unlike the other seven (pd
       1.32 um against 1.88 um), a systematic mismatch.
     - A bare LSB tile with no tap and no cascode, the same drain in every
       copy, and a separate cascode bank.
     - ``dac_array`` repeats one tile, ``cirmap/blocks/dac/tile.py``, with
       no tap and no cascode. Its dummy and spare copies differ only in
       Metal1, Metal2 and Via1, so every LSB cell has the same diffusion
       and the same drain. The extracted array in the signoff step of the
       run named under Timing in the README gives every drain ad 0.204p
       and pd 1.88u. LVS of ``dac_array`` and ``lsb_array_c2r2`` in
       ``signoff/dac.toml``, and ``tests/test_array.py`` for the tile's
       pitch and pads. The centroid check runs on the drawn array in
       ``make check`` (``tests/test_centroid.py`` for its cases).
   * - 14
     - medium
     - A well tie with its buried-layer margin in every tile costs 15 % of
       the width. 256 copies of ``dac_unit`` take about 8,800 um² against
       about 3,700 um² of bare sites.
     - Taps in the dummy ring, which LU.a allows because the core is about
       24 um tall.
     - The taps sit in a row below and above the dummy ring, one on each
       column's VDD strip, and the array primitive refuses a core whose
       farthest tile is more than LU.a from a tap
       (``tests/test_array.py`` finds the first such core at 25 rows).
       ``dac_array`` reads 9,042 um² against the 10,000 um² goal in the
       signoff step of the run named under Timing in the README.
   * - 15
     - medium
     - Metal1 straps cross every tile (VBP through the gates, the VDD strap
       and the S strap), so no Metal1 track crosses the array, and the
       0.16 um D pin cannot take a Via1.
     - Gate contacts at the tile edge, VBP on Metal2 along the rows, and
       every pad that takes a via at least a via wide with its enclosures.
     - DRC, LVS and extraction of ``dac_array`` and ``lsb_array_c2r2`` in
       ``signoff/dac.toml``. In the tile, the gate contact sits beside the
       VDD strip at the tile's top edge, VBP runs on Metal2 across the
       tile, and the drain pad is 0.21 um wide, a Via1 with its side
       enclosure. Metal1 is left free over the gate for 19 drain tracks.
   * - 16
     - medium
     - The 1 MOhm series resistance for IREF was costed on VBC alone. On VBP,
       with 5 pF of decoupling and about 6 pF of gates, the pole is at
       14.6 kHz, and after an IREF step OUTP settles in 59 us against
       6.8 us without it. A MOS pseudo-resistor would settle in seconds.
     - An rhigh poly resistor or a MOS in triode of about 1 MOhm, and an own
       row for the bias settling after an IREF step, within 100 us.
     - ``mirror_settling`` and ``mirror_time_constant`` in
       ``signoff/dac.toml``, on the extracted ``dac_mirror`` and
       ``dac_array`` at tt, ss and ff with -40 and 125 C: at most 77.5 us
       (ss, 125 C), and the time constant by hand within 0.3 % of the
       fitted one. The VBP resistor is rppd of 1.10 MOhm (see finding 26).
       The study *DAC core: topology, bias and headroom* gives the figures.

The same review planted a random draw of faults in the product code. Three
of them were caught by nothing, and each now has a test. Each test applies
the reviewer's fault, kept as a patch in ``tests/cases``, to a copy of the
code and must see it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - fault
     - repair
     - covered by
   * - The unit drawer took its origin for the first row only and drew the
       other rows, the straps and the tap from 0.0.
     - Every drawer takes an origin, and the unit drawer offsets every
       shape by it.
     - ``tests/test_origin.py`` draws every published cell at the origin
       and at three offsets and requires an empty XOR on every layer and
       equal labels. Its patched case (``unit_rows_ignore_origin.patch``)
       must differ on Activ.
   * - The Metal1 lengthening of a narrow source or drain strip was doubled,
       and only the source strip's area was tested.
     - No change to the drawer. The tests now pin both strips.
     - ``tests/test_primitives.py`` holds both strips of five devices
       between M1.d and M1.d plus two grid steps of length, and every
       contact at Cnt.a. Its patched cases
       (``doubled_metal_lengthening.patch`` and
       ``wide_gate_contact.patch``) must fail those checks.
   * - An unknown cell name, or none, given to ``flows/build.py`` printed
       nothing and exited 0, because klayout ignores a SystemExit that
       carries a message.
     - The build names the cell and the known ones and exits 1, and prints
       the traceback when a drawer raises.
     - ``tests/test_build.py``, with the patched case
       ``unit_drawer_raises.patch`` for the traceback.

Review of the sizing study
==========================

The sizing study of the DAC core changed the plan in the places below. Each
row gives the case that the study found, the change, and what now holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - case
     - severity
     - failing case
     - change
     - covered by
   * - s1
     - critical
     - The plan left the bias open between stacked diodes and a high-swing
       branch. Plain stacked diodes read 53 GOhm per unit at ss. A
       self-biased mirror with rhigh between VBP and VBC meets 68 GOhm only
       in a narrow window, falls to 41 GOhm when the resistor corner is
       crossed with the MOS corner, leaves its reference cascode in triode,
       and falls apart when the master DAC lowers IREF.
     - Stacked diodes with a 4 um by 0.5 um reference cascode, which lifts
       VBC and splits the headroom about evenly. No resistor and no extra
       current. The array's units are unchanged.
     - ``benches/dac/studies/cascode_bias.py`` over 27 points of process,
       temperature and VDD, and at half and quarter IREF. The
       ``unit8_rout_dc`` row on the extracted cells and the
       ``core_cascode_margin`` row on the schematic core at tt, ss and ff.
   * - s2
     - serious
     - The 1 MOhm series resistors of the mirror are poly over the
       substrate. Their capacitance to VSS brings VDD ripple onto VBP in
       the same way as the 5 fF crossing of finding 5.
     - The resistors' bodies sit in an n-well on VDD, in the schematic by
       their body terminal and in the drawn mirror by the well.
     - ``python3 benches/dac/studies/core_topology.py ripple`` reads
       0.146, 0.124 and 0.167 % at tt, ss and ff with the bodies on VSS,
       against 0.045, 0.044 and 0.047 % on VDD.
       In the drawn mirror both bodies lie in the n-well on VDD, which
       ``make check-bodies`` holds on signoff's extracted netlist.
   * - s3
     - medium
     - The plan's benches set rshunt to 1e12 Ohm. That puts 1 pS on OUTP
       and on each of the 34 cascode drains and reads 6.2 GOhm at tt for an
       8.0 GOhm core, 7 % of the 2 GOhm budget.
     - The benches that measure the DC output resistance set rshunt to
       1e15 Ohm. The open gate still settles at 0 V.
     - ``python3 benches/dac/studies/core_topology.py rout``. The ``op``
       bench is held by ``dac:spec:rout_dc``, whose reason carries the
       rule.
   * - s4
     - medium
     - With the 1 MOhm series resistors, 200 fF on IREF reads 0.102 % of
       ripple at ff, over the limit.
     - The DAC states 100 fF as the largest IREF capacitance to VSS that it
       takes (0.066, 0.061 and 0.073 % at tt, ss and ff).
     - ``python3 benches/dac/studies/core_topology.py iref`` and
       ``tests/test_core_study.py`` at tt.
   * - s5
     - minor
     - The switch well is fed only through the pseudo-resistor, so VDDQ
       settles where leakage leaves it, 2.53 V at ss, 0.47 V under VDD.
     - No change. An own row holds VDDQ at least 0.5 V above the switches'
       junctions at vout.
     - The ``core_vddq`` row on the schematic core. The drawn switch bank
       is held by ``unbuilt:dac:top``.

Review of the current-source array
==================================

Building the array moved the plan in the places below. Each row gives the
case that was found while the array was drawn and signed off, the change,
and what now holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - case
     - severity
     - failing case
     - change
     - covered by
   * - a1
     - serious
     - A gate contact placed near one end of the 10 um gate got a poly head
       10 um wide centred on the contact, so the head reached 4.7 um into
       the next tile's gate. DRC passed, because the two polys merged, and
       LVS found VBP shorted to VDD through the dummies.
     - ``DrawnMos.gate_contact`` keeps the head of a long gate to the
       gate's own length and refuses a contact off the gate.
     - ``tests/test_primitives.py`` (off-centre contact), and
       ``tests/test_origin.py``, where the unit drawer's row bug now makes
       the contact refuse the large offset.
   * - a2
     - medium
     - The ring's contacts were snapped one by one from an off-grid start,
       so some spaces came out 5 nm under Cnt.b on a long side. The kit's
       deck found 28 of them on ``dac_array``.
     - The first contact is snapped and the rest follow at the on-grid
       pitch.
     - ``tests/test_array.py`` draws eight rings of random size with a
       fixed seed and checks Cnt.b with a KLayout space check. The old code
       fails it on five of the eight.
   * - a3
     - serious
     - With the channel's lowest trunk and the VBP spine next to the ring,
       the extracted array read 6.9 fF from the S nets to VSS (2.5 fF on
       the lowest trunk's net alone) and 0.75 fF from VBP to VSS. At 1 MHz
       the S figure alone is 22 % of the 32 fF that the ripple row allows.
     - VDD shields: Metal2 under the lowest trunk, Metal1 under the
       channel and beside the array, and Metal2 outside the spine, all over
       the array's n-well. Only the exits and the spine cross the ring.
     - The ``array_s_vss`` and ``array_vbp_vss`` rows (at most 8 fF and
       2 fF) on the extracted array. They read 3.48 fF and 0 fF in the
       signoff step of the run named under Timing in the README.
   * - a4
     - medium
     - The channel drawer's pitches on the plan's 0.39 um Metal1 pitch would
       break Via1 and Metal2 end spacing where two nets' trunks meet in
       neighbouring columns.
     - Columns at least 0.5 um apart and tracks 0.47 um apart, both read
       from the rules. The tile's 19 drain tracks use the same column pitch.
     - ``tests/test_channel_draw.py`` (spacing, enclosure and connectivity
       of a routed channel) and DRC of ``dac_array``.
   * - a5
     - minor
     - Extracted without wire resistance, the 31 thermometer units read
       equal to 1e-13 %, so the array bench could not see IR drop.
     - ``dac_array`` is extracted with ``parasitics = "rc"``.
     - The ``array_spread`` row reads about 0.002 % at the three corners
       and at the crossings ss, -40 C, 3.0 V and ff, 125 C, 3.0 V, which
       were run once outside CI with ``signoff sim``.

Two weaknesses remain. The exits and the VBP spine cross the ring over
bare substrate, which costs about 0.1 fF a net. In the whole DAC the ring
will close around the cascode bank as well, so that nothing crosses it.
Magic gives the spine's crossing no capacitance to VSS at all, against
about 0.08 fF by hand, and the cause was not traced.


Review of the centroid proof
============================

The centroid check and the gradient loop read the array from its GDS. Their
first runs found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - case
     - severity
     - failing case
     - change
     - covered by
   * - c1
     - serious
     - The array is drawn under KLayout's Python (3.13) and the post scripts
       and tests run under python3 (3.11). From Python 3.12 on, ``sum()``
       of floats is compensated, and the placer's exchange search settled
       near ties by such sums, so the two placed every thermometer unit differently
       and chose different switching orders. The array bench's post script
       therefore took python3's order for the units that KLayout drew, and
       the placer's figures in the README (0.116 LSB, x^2 moments 11 times
       better than row order) described a placement that was never drawn.
       The drawn one read 0.170 LSB and 6.4 times. It showed as a
       difference between the gradient loop's figures on the extracted
       positions and on the placer's own sites.
     - The search runs on whole numbers (each moment in 1e-9 of its mean),
       so that equal moments tie exactly, and the placer's other float sums
       use ``math.fsum``. Because the search stops in a local minimum that
       depends on the first deal, it starts from the serpentine deal and
       eight fixed-seed shuffles and keeps the least spread. The placement
       now reads 0.119 LSB and 9.1 times.
     - ``tests/test_placer.py``: the placement under KLayout's Python
       equals python3's (all 31 thermometer units differed before), and the x^2 balance
       test, which the drawn placement before the change fails.
   * - c2
     - minor
     - On the small generated array the spare sits at site (3, 2), so the
       23 cells on S nets centre 0.24 um from the core's centre. Every unit
       sat exactly on that centre and still failed the 0.1 um limit.
     - The spare counts in the centroid of all LSB cells, since it fills
       the core beside the units. On ``dac_array`` the reference moves by
       0.0215 um to the core's centre.
     - ``tests/test_centroid_cases.py`` (the small array passes) and
       ``tests/test_centroid.py`` (a spare 2.1 um out moves the reference
       exactly to the limit, 2.105 um past it).
   * - c3
     - minor
     - Under the bowl gradient the placed array reads 0.027 LSB INL against
       0.011 LSB for the same sites filled row by row, because the binary
       units sit at the centre, where the bowl is flat.
     - None. Both figures are far inside the 1 LSB limit and small beside
       one unit's mismatch. Moving the binary units outward would take the
       1-LSB unit off its pair with the spare.
     - The bowl line that ``make check-centroid`` prints in CI.



Review of the array and the centroid proof
==========================================

Reviewers with no part in the work read the landed array, the core study
and the centroid proof. They ran the core with the extracted array in it, a
power-up transient of the core, the router on a channel from the
literature that is held out from the project, an independent gradient
model, a new user's path through the README and forty bad inputs. The
findings below are numbered as in *Design review of the architecture*.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 17
     - high
     - The switch well's pseudo-resistor conducts only through a forward
       drain junction, so after power-up VDDQ creeps up at leakage current.
       With VDD and IREF ramped over 10 us and OUTP at 1.65 V, VDDQ read
       1.66 V at 100 us and 1.83 V at 2 ms at ss, -40 C, 3.0 V, level with
       the switch drains, against the 2.70 V operating point that
       ``core_vddq`` judges.
     - About 2.5 MOhm of rhigh in a VDD n-well from VDD to VDDQ and about
       4 pF of MOS capacitance to VSS (tau near 10 us, corner near 16 kHz),
       with VDDQ judged after a power-up transient.
     - ``dac_well_supply`` is drawn and signed off: rhigh of 2.50 MOhm at
       tt in an n-well on VDD and 9 nmosHV gates (about 4.5 pF) to VSS.
       ``core_vddq`` and ``powerup_vddq_cold`` read VDDQ in the
       ``powerup`` bench 100 us after the ramp: 3.2998, 2.9996, 3.5999 and
       2.9971 V at tt, ss, ff and ss with -40 C. ``powerup_outp`` and
       ``powerup_outp_cold`` read the OUTP current at 200 us within 0.84 nA
       of its operating point. Both run on the core's schematic, so their
       layout items stay open in ``signoff/pending`` until the core is
       drawn.
   * - 18
     - medium
     - The core bench on the schematic overstates the output impedance at
       10 kHz about threefold. With the extracted ``dac_array`` in the core
       it read 86, 67 and 87 MOhm at tt, ss and ff against 246, 220 and
       234 MOhm, because each S net has 16 to 17 fF to VBP and 4 to 16 fF
       to VDD.
     - The core bench runs on the extracted array, and on the extracted
       core once it is drawn.
     - Not built yet. The drawn core's bench, held by ``unbuilt:dac:top``
       and ``dac:spec:core_rout``. The README marks the 10 kHz figure as a
       schematic figure and gives the review's figures beside it.
   * - 19
     - low
     - ``core_cascode_margin`` reads unit 0 alone. At ss, -40 C, 3.0 V the
       1-LSB unit has 0.276 V against 0.297 V for unit 0.
     - The row becomes the least margin over all 34 units.
     - Not built yet. The drawn core's bench, with a post-script test that
       puts the least value first and last, held by ``unbuilt:dac:top``
       and ``dac:spec:core_cascode_margin``.
   * - 20
     - medium
     - The channel router split only the nets on a cycle of vertical
       constraints. The held-out channel (density 19) routed in 39 tracks,
       and 2 of the review's 20 random channels of 30 nets failed with no
       pin column to break their cycle.
     - Every net doglegs at each of its pin columns, a cycle that no pin
       column breaks takes a jog in a free column, or else beside another
       net's pin (one jogging net a column), and the tracks are filled in
       six orders, of which the fewest tracks are kept. A one-pin net is
       refused with its name.
     - ``tests/test_channel.py``: a cycle that only a free column breaks,
       worked by hand, and twenty random channels of our own generator
       (``tests/cases/random_channels.py``). All 20 route, 17 at their
       density and 3 one track over it, a mean of tracks over density of
       1.0061. In a one-off run of the router before the repair on the same
       channels, 18 routed at a mean of 1.0527. A cycle that no free column breaks then
       takes a jog beside another net's pin, clear of its wire, which
       ``tests/test_channel.py`` works by hand beside a top pin, a bottom
       pin and between two.
       ``tests/test_array_channel.py`` holds the array's channel at its
       density of 34 tracks with no jog. The held-out channel is run at
       the next review.
   * - 21
     - medium
     - Bad input passed in five places. The array post script took a log
       whose last line was cut in half (full scale 7.8e6 uA, exit 0), a
       failed centroid check left the previous positions file, the build
       wrote the netlist before it drew, the router dropped a net of one
       pin and its check passed, and the Makefile kept a partly written
       target. Two builds of one commit differed in the GDS timestamps.
     - The array deck echoes a closing line after its last figure and the
       post script requires it. The centroid check removes its positions
       file before it reads the GDS. The build writes its GDS and netlist
       beside their targets and moves both in only when both are made. The
       router and its check refuse a one-pin net. The Makefile has
       ``.DELETE_ON_ERROR``. The GDS is written without timestamps.
     - ``tests/test_linearity.py`` (the log cut at every character of its
       last two lines), ``tests/test_centroid.py`` (a missing, a garbled
       and an unlabelled GDS each remove an earlier positions file),
       ``tests/test_build.py`` (a drawing error leaves the earlier files
       alone and writes none in an empty folder, a half-written target is
       removed, two builds of two cells are the same bytes) and
       ``tests/test_channel.py`` (one-pin nets). Each of these fails on the
       code before the repair.
   * - 22
     - note
     - With VDD at 0 V and OUTP and OUTN held at 1.65 V, 0.555 mA flows from
       the outputs into the switch well's junctions.
     - The datasheet states the power sequence, and the current-generator
       tile must not hold the outputs above VDD before VDD is up.
     - The ``powerup`` bench prints the current as
       ``unpowered_outputs_ma`` at every corner: 1.245, 0.908, 1.558 and
       1.218 mA at tt, ss, ff and ss with -40 C, two to three times the
       review's figure, all of it returning through VDD. The datasheet
       and the tile are not built yet; ``unbuilt:views:dac_datasheet``
       now carries the power sequence with these figures, and
       ``unbuilt:cg:tile`` the rule for the tile.
   * - 23
     - low
     - With one cascode gate open, the core's output resistance read 20 to
       28 % above its hand figure.
     - The hand figure takes each unit as the series stack of its LSB
       cells, its cascode and its ON switch, each device passing on
       g gds / (g + gm + gmb + gds) of the conductance g below it. The
       triode cascode and the ON switch give 0.825 and 0.947 at tt. The
       intact units carry the switch factor too, which moved their hand
       figures up by 3 to 6 %.
     - ``tests/test_core_study.py`` holds the gate-open case within 10 %
       of the simulation at tt, ss and ff and works the stack formula by
       hand on unequal conductances. ``python3
       benches/dac/studies/core_topology.py rout`` reads 1337, 861 and
       1616 MOhm against hand figures of 1338, 853 and 1617 MOhm with the
       gate open, 50, 37 and 61 against 50, 37 and 61 with VBC cut, and
       8034, 3071 and 9499 against 8036, 3026 and 9531 intact (the study
       *DAC core: topology, bias and headroom*).

The same review scored a random draw of 12 faults in the product code
(seed 20261223). Nine were caught by the tests and one changed nothing. The
two below were not caught by the tests, and each now has a test that
applies the fault, kept as a patch in ``tests/cases``, to a copy of the
code and must see it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - fault
     - repair
     - covered by
   * - A ring contact outside its Activ band passed every test and was
       caught only by signoff's DRC.
     - No change to the ring. A test now holds every ring contact inside
       its band with the Cnt.c enclosure.
     - ``tests/test_primitives.py`` draws six rings (three wells, with and
       without the n-well ring) through ``tests/cases/ring_contacts.py``.
       Its patched case (``ring_contact_outside_band.patch``) must show
       contacts outside the band.
   * - The gradient model's result record made mutable passed everything.
     - No change to the model. A test now requires its three records to be
       frozen and hashable.
     - ``tests/test_gradient.py`` through ``tests/cases/frozen_records.py``.
       Its patched case (``mutable_gradient_figures.patch``) must show
       ``Figures`` changeable and unhashable.


Review of the plan for the drawn core
=====================================

One reviewer with no part in the plan read the stages after the array
(mirror, switch-well supply, cascode and switch banks, level shifters,
latches) with small runs on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 24
     - medium
     - The switches sit on VDDQ with 1.35 to 1.95 V of back bias, so their
       threshold is about 1.1 V. With both gates at 0.8 V a unit's drain
       must rise 0.31 to 0.47 V to pass its current, and in a transient of
       one 8-cell unit at ss, -40 C, 3.0 V it rose 0.21 V against a cascode
       margin of 0.297 V.
     - SP and SN cross at or below 0.35 V at every corner, with a
       break-after-make output stage that delays the rising edge.
     - Not built yet. The level shifter's row with one unit (the drain's
       peak rise at most 0.16 V at tt, ss, ff and ss at -40 C and 3.6 V),
       held by ``unbuilt:dac:top``.
   * - 25
     - high
     - ``rshunt = 1e12`` puts 1 pS on every node. The intact core uses
       325.5 pS of the 500 pS that the 2 GOhm row allows at ss, and an
       extraction that splits each D net into four pieces and the OUTP
       trunk at its taps would add about 140 pS more and fail
       ``rout_dc`` on a sound circuit.
     - ``rshunt = 1e15`` in every bench, and each output-resistance row
       prints its node count times the shunt conductance.
     - Partly built. Every signoff bench deck in ``benches/dac`` sets
       ``rshunt = 1e15`` (``tests/test_bench_decks.py``), and the core
       study runs at 1e15. The drawn
       core's bench, run once at 1e16 as well, is held by
       ``unbuilt:dac:top`` and ``dac:spec:rout_dc``.
   * - 26
     - medium
     - rhigh spreads 2.44 times over its corners and temperature, so with
       about 10 pF on VBP no value keeps an 8 to 18 us window. The locked
       corners pair wcs with 125 C and bcs with -40 C and read 10 to 11 us,
       hiding 6.3 us at bcs, 125 C and 15.7 us at wcs, -40 C. At the fast
       end 100 fF on IREF acts like 150 fF, about 0.094 % of ripple.
     - About 1.1 MOhm, with settling judged at ss, -40 C and the IREF
       ripple at ff, 125 C, 3.0 V, as rows with the temperatures crossed.
       If the fast end misses, rppd (spread 1.26) replaces rhigh on VBP.
     - ``mirror_settling`` and ``mirror_ripple`` at tt, ss and ff with
       -40 and 125 C, and ``mirror_ripple_fast`` at ff, 125 C and 3.0 V.
       rhigh on VBP missed the settling (105.7 us at ss, -40 C), rppd
       alone missed the ripple (0.070 % at ff, -40 C), and rppd with five
       gates from IREF to VDD meets both: at most 77.5 us and 0.053 %
       against 100 us and 0.064 %. A run outside CI with the resistor
       corner crossed against the transistor corner read at most 81.4 us
       and 0.0545 % (the study *DAC core: topology, bias and headroom*).


Review of the repairs
=====================

The repairs above found two more cases of their own.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - case
     - severity
     - failing case
     - change
     - covered by
   * - r1
     - medium
     - ``make -j2`` failed on a clean tree. As it loads, the kit's PCell
       library writes a preprocessed module to a file of a fixed name under
       TMPDIR and deletes it, so two klayout runs at once read each
       other's half-written or deleted file and one stops with
       ``FileNotFoundError``. Runs from two checkouts on one machine race
       the same way.
     - Every klayout build in the Makefile, and every klayout run of the
       tests, gets a TMPDIR of its own.
     - ``tests/test_build.py`` requires a TMPDIR of its own in every build
       recipe. ``make -B -j4`` built every cell in 12 s, twice, with the
       same bytes.
   * - r2
     - low
     - Once cells were described on first use, the order of the published
       cells followed whichever block module a process imported first, so
       ``tests/test_cells.py`` saw the array before the core when another
       test had imported the array.
     - The registry lists its published cells in the order of its block
       modules, whatever the import order.
     - ``tests/test_cells.py`` lists the cells after importing the rings,
       the array or the registry first.


Review of the drawn mirror and well supply
==========================================

Drawing ``dac_mirror`` and ``dac_well_supply`` and benching the mirror on
its extraction changed the plan in the places below. Each row gives the
case that was found, the change, and what now holds it. The figures are
from ``make signoff`` at commit bb0e16e unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - case
     - severity
     - failing case
     - change
     - covered by
   * - m1
     - high
     - signoff's LVS does not compare a resistor's body terminal. With the
       body of ``dac_mirror``'s rppd or ``dac_well_supply``'s rhigh moved
       to VSS in the schematic, both cells still matched, so a resistor
       drawn outside its n-well would pass, and the 0.12 to 0.79 % of
       ripple that the poly's capacitance to the substrate brings would go
       unseen.
     - Magic's extraction does give the body net. ``make check-bodies``,
       a step of ``make check`` after signoff, reads signoff's extracted
       netlists and requires the body of every rhigh and rppd of both
       cells on VDD. The tool's gap stands as ``lvs:rhigh_body`` in
       ``signoff/pending``.
     - ``cirmap/checks/resistor_body.py`` and
       ``tests/test_resistor_body.py``: netlists that signoff extracted
       from the drawn cell and from a copy without its n-well, one bad
       resistor of two in both orders, an rppd, and missing, garbled and
       cut files, which must fail.
   * - m2
     - high
     - With rhigh of 1.22 MOhm at tt on VBP, the plan's choice, the bias
       settled in 105.7 us at ss and -40 C against the 100 us row, rhigh's
       slow end (1.77 MOhm).
     - rppd on VBP (spread 1.26 against rhigh's 2.44), 1.10 MOhm at tt.
       VBC keeps rhigh, because its settling sets no current in the array.
     - ``mirror_settling`` at tt, ss and ff with -40 and 125 C: at most
       77.5 us (ss, 125 C, rppd's slow end).
   * - m3
     - high
     - With rppd on VBP and nothing else changed, the bias ripple read
       0.070 % at ff and -40 C against 0.064 %. rppd is least at bcs and
       -40 C, and the reference cells' gm is highest cold, so the 100 fF
       on IREF moved the reference's gate node more.
     - Five pmosHV gates of 10 by 10 um (about 1.94 pF) from IREF to VDD,
       which supply most of the 100 fF's current at 1 MHz. Ideal
       capacitors of 1, 2 and 4 pF in the deck gave 0.0624, 0.0549 and
       0.0470 % at ff and -40 C in a one-off run.
     - ``mirror_ripple`` and ``mirror_ripple_fast``: at most 0.053 % (ff,
       -40 C). The row's comment works the figure by hand at tt, 0.044 %
       against 0.045 % simulated.
   * - m4
     - medium
     - The resistor PCells are sized by leff / weff, but the kit's models
       narrow the body by a further xw of 0.04 um. An rhigh drawn for
       1.11 MOhm is 1.22 MOhm in simulation, 10 % over, which moved the
       first attempt's settling by the same share.
     - Each resistor is sized by the kit's model with xw, and the bench's
       post script works the resistor out the same way from the netlist
       that the run used.
     - ``tests/test_mirror_bench.py`` holds the hand resistor of rhigh and
       rppd within 0.2 % of the kit's model in ngspice at ss with -40 C
       and ff with 125 C, and ``mirror_time_constant`` holds the hand time constant
       within 0.3 % of the fitted one (0.997 to 1.0014).
   * - m5
     - low
     - pmosHV capacitor rows that share a gate rail each bring their own
       pSD, which leaves a notch in the implant between them.
     - ``dac_mirror``'s drawer draws one pSD over each pair of rows that
       share a rail. The capacitor grid itself does not, so a pmosHV grid
       in another cell would need the same.
     - signoff's DRC on ``dac_mirror``. No test of our own draws the
       notch, and ``dac_mirror`` is the only cell with a pmosHV grid.
   * - m6
     - medium
     - With VDD at 0 V and the outputs held at 1.65 V, the ``powerup``
       bench reads 1.245, 0.908, 1.558 and 1.218 mA from the outputs at
       tt, ss, ff and ss with -40 C, against the 0.555 mA of finding 22,
       all of it returning through VDD. The difference was not traced.
     - None in the circuit: the DAC cannot stop current into VDD when the
       outputs are held above it. The datasheet's pending row now states
       the power sequence with these figures.
     - ``unpowered_outputs_ma`` of the ``powerup`` bench;
       ``unbuilt:views:dac_datasheet``.
   * - m7
     - low
     - At ss with bcs resistors and -40 C, a crossing that no row runs,
       the OUTP current after power-up came within 39 nA at 83.6 us, then
       rose about 9 nA above its operating point and was still 8.4 nA
       from it at 200 us.
     - None: it stays within the 39 nA of ``powerup_outp``. The cause,
       found later, was the trapezoidal rule's ringing, and with Gear
       integration the point reads 0.064 nA (case b6).
     - The crossing run in the study *DAC core: topology, bias and
       headroom*, repeated with Gear integration.
   * - m8
     - low
     - Magic puts each resistor body's capacitance to its well (139 fF for
       RSP, 24 fF for RSC in the extracted ``dac_mirror``) on a floating
       net of its own, not along the resistor between its two ends.
     - None. The capacitance is to VDD, which VBP follows, so leaving it
       out understates C(VBP) by at most half of 139 fF against 10.8 pF
       (0.6 %) and leaves the ripple figure on the safe side.
     - Not covered by a test; seen in signoff's extracted netlist of
       ``dac_mirror`` (the two ``Rfloat`` nets).

Review of the cascode bank and the switch bank
==============================================

``dac_cascode_bank`` and ``dac_switch_bank`` were drawn to the budgets that
the core's rows leave them, and each first drawing missed one. Each row
gives the case that was found, the change, and what now holds it. The
figures of the drawn banks are from ``make check`` on the tree of this
change; those of the first drawings are from ``signoff run`` and
``signoff sim`` of a configuration holding the two banks, on the drawings
named in the row.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - case
     - severity
     - failing case
     - change
     - covered by
   * - b1
     - high
     - With one solid n-well 0.62 um below the cascodes (NW.c1) and the
       ring 0.27 um from it, the drains read 3.1 fF to the well on VDD
       and 4.6 fF to the nets that follow VDD in all, against 4 fF, and
       VBC read 2.7 fF to VSS against 2 fF. Magic spreads an edge's
       fringe over 8 um, and what lies beyond the well's edge goes to the
       substrate: the gate poly's fringe crosses it 0.44 um below the
       gates.
     - The well is a band with a finger down round each cascode, 1 um
       below its Activ, and the ring keeps 2 um from it at the sides and
       below. The gate poly's
       fringe stays on the finger, and the drains' falls between the
       fingers on the substrate. The drains leave on Metal2 from Via1 on
       their own strips.
     - ``banks_follower_still`` (3.87 fF) and ``banks_vbc_vss``
       (1.54 fF).
   * - b2
     - high
     - In the first switch bank the trunks ran above the pairs, so every
       drain crossed both trunks and three VSS lines on a Metal1 column
       about 9 um long. The capacitance on OUTP at code 255 read 86 fF
       against 60 fF, 21 fF of it from the drains to VSS.
     - The drains come in from the top straight onto the pairs' shared
       source, and the trunks run below the pairs, where the gates cross
       them on their way to the pins.
     - ``banks_outp_capacitance``.
   * - b3
     - medium
     - With the trunks below, the first drawing took OUTP and OUTN down
       on Metal1 beside the gates' columns at the least space. OUTP read
       87 fF at code 255, with 27 fF between OUTP and the SP gates and
       63 fF between OUTN and the SN gates.
     - OUTP drops on Metal2 from a via on its strip to its trunk just
       below, and OUTN steps 0.4 um out from its strip on Metal1, away
       from the SN column, before it drops under OUTP. The gates run
       down at the least Metal1 width.
     - ``banks_outp_capacitance``; ``off_gate_still_ff`` of
       ``banks_trunk`` prints the SN gates' wiring to OUTP and the drains
       (1.3 fF).
   * - b4
     - medium
     - With the OUTP trunk on Metal2 the bank read 59.9 fF at ss, 0.2 %
       under the bound.
     - The OUTP trunk on Metal3, two layers over the gates' Metal1: 2.4 fF
       less at ss on the same drawing.
     - ``banks_outp_capacitance``: 56.6, 57.1 and 56.4 fF at tt, ss and
       ff; at most 57.5 fF (ff, 125 C, 3.0 V) at the crossings run once
       outside CI.
   * - b5
     - low
     - The array's 34 S exits do not lie on one pitch: they come in pairs
       1.7 to 3 um apart with gaps of 8 to 10 um, so a bank whose every
       cascode sees the same neighbours cannot sit under all of them.
     - The banks take the pitch of a line fitted through the exits,
       5.77 um, and the drawn core's channel takes the offsets of up to
       4.1 um.
     - ``tests/test_banks.py``: the fitted pitch within 1 % of the
       bank's, the cascodes' gates at one pitch, and every drain pin of
       the switch bank on the cascode bank's.
   * - b6
     - medium
     - Once the core's schematic took the banks and the array with its
       dummies, the ``powerup`` transient's OUTP current rang by about
       30 nA peak to peak from one time step to the next, and read 8.8 nA
       at 200 us at ss and -40 C against 0.84 nA before. The trapezoidal
       rule's ringing also explains case m7: with Gear integration ss with
       bcs resistors at -40 C reads 0.064 nA at 200 us, not 8.4 nA.
     - The ``powerup`` deck runs its transient with Gear integration. The
       mirror bench's transient, checked the same way, zigzags by under
       0.001 nA and is left as it is.
     - ``powerup_outp`` and ``powerup_outp_cold``: at most 0.13 nA (ff);
       the crossing with bcs resistors in the study *DAC core: topology,
       bias and headroom*.
   * - b7
     - low
     - At code 255 the SN gates sit on VDD through the level shifters and
       follow its ripple. Their wiring to OUTP and the drains, 1.3 fF, is
       not in the 4 fF that ``banks_follower_still`` holds, whose nets are
       VDD, VBC and S.
     - None here: 1.3 fF is 4 % of the 32 fF of the ripple budget, and
       the OFF switches' own overlaps are larger. The core's ripple row
       takes both on the drawn core.
     - ``off_gate_still_ff``, printed by ``banks_trunk``; the drawn
       core's ``core_ripple``.
   * - b8
     - low
     - The S nets read 2.8 fF to VSS in the cascode bank signed off alone,
       much of it where the S pins cross the bank's own ring. With the
       ring 2 um above the well, as at the sides, they read 6.7 fF. A femtofarad on an S net costs about as much ripple
       as one from VDD to OUTP.
     - None here: the drawn core has no ring between the array and the
       bank. No row holds the figure.
     - ``s_vss_ff``, printed by ``banks_capacitance``; the drawn core's
       ``core_ripple``.

Review of the mirror, the supply and the banks
==============================================

Reviewers with no part in the work put the five extracted parts into the
core bench, drove the outputs with VDD at 0 V, fed the project 158 bad
inputs, drew a random fault draw and read the code against the house
style. Every core row still held on the extracted parts. The findings are
numbered as in *Design review of the architecture*. The clamp's figures
are from ``signoff sim signoff/dac.toml well_load`` and ``powerup`` on the
tree of this change.

.. list-table::
   :header-rows: 1
   :widths: 6 8 27 27 32

   * - finding
     - severity
     - failing case
     - change
     - covered by
   * - 27
     - critical
     - The plan's ``op`` bench took its 36 codes by ``alter`` in one
       control loop, but ngspice starts every operating point afresh. On a
       stand-in of 1,414 devices one operating point took 4.0 s at tt and
       7.0 s at ss on KLU, so 123 runs would take 8.3 CPU-hours.
     - Mismatch runs take two operating points (codes 0 and 255) and read
       the unit currents from the 34 cascodes. The nominal runs keep all
       36 codes and hold the two methods within 0.01 LSB. KLU in the deck,
       and exactly one stable state for every latch and shifter at CLK
       low.
     - Not built yet: the ``op`` bench, timed on two cores on the first
       extracted DAC, is held by ``dac:spec:linearity_yield`` and
       ``unbuilt:dac:top``.
   * - 28
     - minor
     - Binary units taken as I(1), I(2) and I(4) count I(0) three extra
       times at code 8k + 7, and 0, 1, 2, 4, 8k and 255 are 36 codes.
     - Binary unit b is I(b) - I(0).
     - Not built yet: a test of the ``op`` post script with a nonzero
       I(0), held by ``dac:spec:dnl`` and ``dac:spec:inl``.
   * - 29
     - minor
     - The specification times ``carry_settling`` with CLK low, but the
       plan's budget began at the falling clock edge and left out the
       decoder, the latch and any hazard at the 127-to-128 carry.
     - The ``settle`` bench measures from the change of D with CLK low.
     - Not built yet: held by ``unbuilt:dac:top``.
   * - 30
     - minor
     - The parts drawn alone already cover 24,971 um², and MIM decoupling
       does not win the 25,000 um² stretch row.
     - The area row is printed with a hand estimate by part.
     - Not built yet: held by ``unbuilt:dac:top``.
   * - 31
     - medium
     - The switch well's only tie was 2.5 MOhm. At ss 0.4 uA drawn from
       VDDQ pulled it to 2.01 V, and on the core's schematic 1 uA took it
       to 1.27 V (0.86 V at -40 C), under OUTP, where the OUTP current
       fell by 245 nA (332 nA).
     - A diode-connected pmosHV of 10 um by 0.5 um from VDD to VDDQ in
       the resistor's n-well, above the well tie, with its drain joined
       to the VDDQ column on Metal2 across the resistor. The cell keeps
       its size. Unloaded the clamp carries nothing, and it adds 13.1 fF
       from VDD to VDDQ at tt (the kit's model at zero bias), which lifts
       the well's ripple at 1 MHz from 1.41 % to 1.44 % of VDD's.
     - ``well_clamp_vddq`` and ``well_clamp_outp`` on the extracted parts
       (the ``well_load`` bench): 2.269 V at ss, -40 C and 2.481 V at ss,
       125 C, against 2.15 V, and an OUTP change of at most 0.028 nA
       against 39 nA. ``tests/test_well.py`` holds the clamp's size, its
       well and oxide, and the EXTBlock and pSD spaces. ``core_ripple``,
       ``core_vddq`` and the power-up rows read as before to the digits
       that the earlier README gave (the ripple 0.045 % at tt, now read
       as 0.0449 %, and VDDQ 2.9996 V at ss).
   * - 32
     - medium
     - With VDD at 0 V and the outputs at 1.65 V, the current does not
       enter the switch well as finding 22 said: SN sits at VDD, now 0 V,
       so all 68 switches conduct, and most of it leaves through the
       cascodes' drain junctions into the cascode bank's VDD well. A
       floating VDD is back-powered to about 1.5 V.
     - The datasheet gives the path, and VDD must be held low and able to
       sink 1.6 mA, or the outputs left undriven, until VDD is up. The
       clamp opens one more path, from the switch well through its drain
       junction into VDD, and the ``powerup`` bench now reads 1.34,
       1.555, 1.567 and 1.23 mA at tt, ss, ff and ss with -40 C (1.25,
       0.91, 1.56 and 1.22 mA before).
     - ``unpowered_outputs_ma`` of the ``powerup`` bench;
       ``unbuilt:views:dac_datasheet``. The power-up time on the extracted
       core is held by ``dac:spec:powerup_outp``.
   * - 33
     - low
     - On the extracted parts the ripple read 0.054 to 0.059 % with
       nothing on IREF and 0.069 % at ff with 100 fF, against the README's
       schematic 0.044 to 0.047 %. With 300 fF it read 0.0976 %.
     - The core's figures are quoted from the extraction once the core is
       drawn, and the DAC states 100 fF on IREF.
     - ``dac:spec:core_ripple`` on the drawn core; the README's port
       table of the core.
   * - 34
     - medium
     - Four bad inputs gave a figure that met its bound: a cascode bank
       netlist cut 13 lines short (VBC to VSS 0 fF), a mirror step record
       cut at 175.6 of 420 us, ``diode_gm_us = inf`` (a time-constant
       ratio of 0.91), and a resistor model in capitals or one resistor
       fewer in the body check. Of 158 bad inputs 23 gave a raw Python
       error or a misleading message and 19 were accepted.
     - One netlist reader in ``cirmap/sim.py`` reads a subcircuit to its
       ``.ends``. The settling script checks the record against the
       deck's ``.tran`` stop time and refuses non-finite or non-positive
       figures and temperatures. The body check compares models without
       regard to case and counts the schematic's poly resistors. Lengths
       and counts are checked for type first, an empty channel is
       refused, and ``python3 -m cirmap.cells`` refuses an extra
       argument.
     - ``tests/test_netlist_reader.py``, ``tests/test_banks.py``,
       ``tests/test_array_capacitance.py``,
       ``tests/test_mirror_bench.py``, ``tests/test_powerup_bench.py``,
       ``tests/test_resistor_body.py`` and
       ``tests/test_bad_arguments.py``.
   * - 35
     - low
     - About one comment in nine was a bare label, the long drawers
       carried their steps as comments, and the mirror's description still
       said rhigh on VBP.
     - Every drawer is a short function of named steps with a frozen
       record, unusual offsets are named, shared tile helpers live in
       ``tile.py``, and modules import names. Every GDS and netlist was
       the same before and after, byte for byte (``cmp`` of the 12 GDS and
       13 netlists of ``make -B``). The clamp came in a change of its own
       and alters only ``dac_well_supply`` and the one line it adds to
       ``dac_core``'s netlist.
     - ``tests/test_core.py`` for the mirror's description and
       ``tests/test_cells.py`` for the published reference unit.
   * - c1
     - medium
     - Found while benching the clamp: with the switch bank's 106 nodes on
       one instance, ngspice left the last seven (SN27 to SN33) at 0 V
       when they were named VDD, like the corner parameter vdd, so units
       27 to 33 split their current onto OUTN and the full scale read
       18.37 uA. The same instance with another node name, or without the
       parameter, was wired as written.
     - The ``well_load`` deck drives the SN gates from a node of another
       name through a 0 V source.
     - ``tests/test_bench_decks.py`` refuses a bench instance of over 99
       nodes that names a node like a corner parameter.

The same review scored a random draw of 12 faults in the product code
changed since the array landed (seed 20261224): 8 of the 11 that changed an
output were caught by the tests and a ninth only by signoff's DRC. Each
survivor now has a test that applies the fault, kept as a patch in
``tests/cases``, to a copy and must see it. The same review saw two runs of
one mirror operating point differ in the fifth digit.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - fault
     - test that now sees it
   * - ``banks.sp`` with SP0 on VDDQ instead of 0, so unit 0 is off OUTP at
       code 255 (56.27 against 57.13 fF, inside 60 fF, because 0 and VDDQ
       are both AC ground)
     - ``tests/test_banks.py`` maps the bench's ``Xdut`` nodes onto the
       switch bank's ports from its circuit and requires every SP on 0,
       every SN on VDDQ and each D on a net of its own
       (``banks_sp0_on_vddq.patch``, ``banks_sn5_on_vss.patch``,
       ``banks_shared_drain.patch``).
   * - ``mirror.sp`` with ``ideal_bias_ripple_pct`` doubled, a figure that
       nothing read
     - ``tests/test_mirror_bench.py`` runs the deck's ripple part on
       stand-in cells of known transconductance and holds all three ripple
       figures within 0.1 % of their hand values
       (``mirror_ideal_ripple_doubled.patch``).
   * - the well supply's n-well margin changed by half, caught only by
       signoff's DRC (pSD.b and EXTB.c)
     - ``tests/test_well.py`` holds the space from the resistor's EXTBlock
       to every other pSD and the pSD space in the drawn cell
       (``well_margin_halved.patch``).
   * - a capacitor missing from each of the mirror's three groups, caught
       only by the well supply's test and signoff's LVS
     - ``tests/test_mirror.py`` counts the 12, 5 and 5 gates to VDD on VBP,
       VBC and IREF in the circuit and in the drawn cell (four
       ``mirror_*`` and ``capacitor_grid_one_short`` patches).
   * - two runs of the mirror at ss read 19.90565 and 19.90596 uA
     - Not a fault of the deck: signoff's extraction of ``dac_array``
       numbers the nodes differently from run to run (4 netlists in 7
       runs), and KLU's answer followed the order by 1.5e-5. The mirror
       deck now takes its operating point and AC runs on Sparse, which
       holds them within about 1e-8, and switches to KLU for the
       transient. ``tests/test_mirror_bench.py`` runs the deck twice and
       on cells in shuffled order and compares every figure. Two
       extractions still differ in the seventh digit of the gain.
