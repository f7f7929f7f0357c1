Design review
=============

Before design work the plan went to reviewers who saw only the
requirements and the plan. Each finding below gives the failing case they
showed, its severity, the change made to the plan, and the test or run that
covers it. Where that test doesn't exist yet, the ``okaweave:`` row in
``signoff/pending`` that stands for it is named instead. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pfet_01v8_lvt 60/0.35 output device with its drain at VDD/2 still
       conducts 37 uA with no gate drive at fs_hot_high, so the output
       stages draw 200 to 300 uA and the first-stage load is left with
       0.05 to 0.14 V.
     - Blocks supply current and DC gain.
     - The output pfet and the PMOS loop are lvt at L = 1 um, sized from
       VSG at the working VDS. Hand sizing prints every stack's window and
       each output device's current at the four extreme corners.
     - ``make sizing``, as recorded in ``fbdda/sizing/README.md``: stack
       windows and standby currents at the four extreme corners;
       ``signoff run signoff/fbdda.toml`` on the schematic, as recorded in ``fbdda/README.md``: ``op`` and ``openloop`` at ff_hot_high and fs_hot_high (supply
       current 98.1 and 100.0 uA, DC gain 65.2 and 66.4 dB)
   * - 2
     - With 2 uA per input device and 1.3 pF, the unity-gain frequency is
       3.9 to 4.1 MHz at ss_hot_low with the high MIM corner.
     - Blocks unity-gain frequency.
     - Cc is sized at ss_hot_low with high MIM from characterised gm1 with
       10 % margin, and phase margin is checked at ff_cold_high with low
       MIM.
     - ``make sizing``, as recorded in ``fbdda/sizing/README.md``: UGF at
       ss_hot_low with high MIM and the two bounds on Cc;
       ``signoff run signoff/fbdda.toml`` on the schematic, as recorded in ``fbdda/README.md``: ``openloop`` at ss_hot_low (7.30 MHz) and ``loop`` at
       ff_cold_high (72.0 degrees); ``make wl-study`` at 54703b0, as
       recorded in ``study/wl_sweep/README.md``: the least Cc for 55
       degrees at every corner and the unity-gain frequency with it for
       13 input pairs (7.07 MHz at ss_hot_low for today's 80/1)
   * - 3
     - With 8 uA tails in a 48 uA budget, doubling the tail ratio reads
       about 56 uA, so the tail fault can never fail the current row.
     - Blocks a named fault.
     - The tails carry 44 of about 88 uA, the fault reads about 132 uA, and
       the supply current stays within 105 uA at every corner.
     - ``make sizing``, as recorded in ``fbdda/sizing/README.md``: supply
       current at every corner and with the tail ratio doubled;
       the fault ``tail_ratio_double`` in ``signoff/fbdda.toml``, judged on
       the schematic (104.7 to 146.3 uA)
   * - 4
     - The readout wired with both columns on port p puts plus or minus
       0.25 V on one pair, which compresses 6.3 % at the peak (THD of
       -33 dB).
     - Breaks the readout.
     - The readout is wired in the Fig. 4(c) category, with each column on
       its own pair.
     - ``signoff run signoff/fbdda.toml`` on the schematic at 1161847, as
       recorded in ``fbdda/README.md``: ``thd`` reads -96.7 to -109.1 dB
       at the seven corners for the readout wired in the Fig. 4(c)
       category, and -28.3 dB at tt for the same readout in the Fig. 4(a)
       category; ``fig4`` reads -19.8 to -22.0 dB for the Fig. 4(a) unity
       buffer and -83.6 to -92.0 dB for Fig. 4(c) with 1 Vpp differential
       input; ``okaweave:cim:bench_mac``
   * - 5
     - Each active row lifts only one column line, so the column common
       mode moves by up to 0.25 V.
     - Breaks the readout.
     - Complementary row lines IN and INB step the two columns in opposite
       directions.
     - ``okaweave:cim:bench_mac``
   * - 6
     - A one-transistor read path reaches only 0.77 to 0.86 V at
       ss_cold_low, so the step varies 1.8 times across corners, and a
       pfet pull-down leaves about 3 LSB of INL.
     - Degrades the MAC figures and costs a redraw of the leaf.
     - The read device is a pair of transmission gates, and the attenuation
       capacitor is sized from the simulated step at ss_cold_low.
     - ``okaweave:cim:bench_mac``, ``okaweave:cim:bench_pattern``
   * - 7
     - The utilisation rows read a percentage that no bench printed, and a
       spec row can't divide two figures.
     - Keeps the library's spec check open.
     - The ``utilisation`` bench measures the drawn area from the GDS and
       the device area from the extracted netlist, and prints the
       percentage.
     - ``utilisation`` bench in ``signoff/prims.toml``, and the test
       ``area-against-signoff`` in ``tests/utilisation.test``
   * - 8
     - An 8/1 pfet load at gm5/gm1 near 1.1 brings 3 sigma offset to 11 to
       14 mV against 15 mV. Not shown failing.
     - Margin on offset.
     - Loads with L of 2 um or more and WL of 40 um2 or more, and 3 sigma
       under 10 mV at tt as the aim. The rule gm5/gm1 at 0.5 or below was
       dropped after finding 11.
     - ``make sizing``, as recorded in ``fbdda/sizing/README.md``: offset
       3 sigma at tt from the characterised mismatch;
       ``signoff run signoff/fbdda.toml`` on the schematic, as recorded in ``fbdda/README.md``: ``offset`` over 30 samples at tt (3 sigma within -4.6 to
       4.4 mV); ``make wl-study`` at 54703b0, as recorded in
       ``study/wl_sweep/README.md``: offset over 30 samples at tt for 13
       input pairs (3.38 mV for today's 80/1, over 10 mV only at
       5.2/1 and below); ``okaweave:fbdda:mc``
   * - 9
     - In the kit's combined library the sf section gives the faster nfet
       and the slower pfet, the reverse of its name.
     - Changes which corner is worst.
     - Corners are named by section, and the crossings run the other two
       skew and temperature pairings.
     - ``okaweave:crossings``
   * - 10
     - With only stretch rows, the library's spec check stops because no
       binding row is measured.
     - Blocks the library's sign-off.
     - Binding rows for each pair's systematic offset (250 uV) and each
       mirror's ratio error (1 %) after extraction at three corners.
     - ``match`` bench in ``signoff/prims.toml`` for the pairs;
       the mirror rows stand in ``signoff/pending`` until the mirrors exist

A second review, after the library was built, recomputed the plan's
budgets (area, supply current, unity-gain frequency and phase margin,
offset) by reading and by one-thread ngspice decks on the kit's combined
models, and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The first-stage load's VSD equals VSG9, only 0.23 to 0.30 V at
       fs_hot_high. A 10/4 load sized by gm5/gm1 at 0.5 has a VDSAT near
       0.5 V and gave 7 to 11 dB of first-stage gain there, so the DC gain
       is at most 51 dB, and at sf_cold_low it could not carry its current.
     - Blocks DC gain at the hot fast corners.
     - The gm5/gm1 rule is dropped. The load is sized for headroom, with
       VDSAT at most half of VSG9 and L = 2 um, offset is held by its
       area, and the DC gain is checked at every corner with the CMFB
       resistors on the outputs.
     - ``make sizing``, as recorded in ``fbdda/sizing/README.md``: the
       load's VSD less VDSAT at ff_hot_high and fs_hot_high, its gate at
       sf_cold_low, and the DC gain at every corner. The half-VSG9 rule
       misses by 8 mV at fs_hot_high (``okaweave:fbdda:load_half_rule``);
       ``signoff run signoff/fbdda.toml`` on the schematic, as recorded in ``fbdda/README.md``: ``openloop`` at fs_hot_high (66.4 dB) and the saturation-margin
       row (least 63 mV, at ss_cold_low)
   * - 12
     - The two tails are two mirror outputs. Doubling one reads about
       110 uA at tt, under 120 uA, so the tail fault would rest on the
       output stages' drift.
     - Blocks the fault ``tail_ratio_double``.
     - Both tails take one ratio entry from the sizing, and the fault
       doubles that entry. The sizing prints the current with one tail and
       with the ratio doubled.
     - ``make sizing``, as recorded in ``fbdda/sizing/README.md``: supply
       current with one tail and with the ratio doubled; the fault
       ``tail_ratio_double``, which also doubles the fixed load parts that
       feed the tails, judged on the schematic in ``signoff/fbdda.toml``
   * - 13
     - A one-pole model misses the closed-form step of a two-pole loop by
       12.8 % in the unity buffer and 8.2 % at 6 dB, against the 5 % row.
     - Blocks model agreement.
     - The ``model`` bench runs the readout at 6 dB with a step too small
       to slew, and the model carries the second pole.
     - ``okaweave:fbdda:bench_model``
   * - 14
     - With the floating pfet's well at VDD, the PMOS string's bottom node
       sat at 23 mV at sf_cold_low, and the standby current fell to 7.3 uA
       against 12.3 uA at tt.
     - Eq. 11 no longer sets the standby current when cold.
     - The floating pfet and its string partner each sit in a well tied to
       its source. The output devices then draw more at fs_hot_high, so
       the 105 uA bound is checked there.
     - ``make sizing``, as recorded in ``fbdda/sizing/README.md``: the PMOS
       string's bottom node, the NMOS string's top and each output
       device's standby current at the four extreme corners;
       ``signoff run signoff/fbdda.toml`` on the schematic, as recorded in ``fbdda/README.md``: ``op`` at sf_cold_low and fs_hot_high (8.1 and 15.3 uA in each
       output device, 100.0 uA in all at fs_hot_high)

The benches of the schematic stage found the first case below at seven
corners. The common-mode window, the ``startup`` bench and the run
budget were then worked through by reading the decks and by one-thread
ngspice runs on the schematic netlist, which found the other five.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - In every Fig. 4(c) wiring each pair's common mode follows the
       signal. With VCM at 0.81 V, the readout at 6 dB takes the low pair
       to 0.685 V, its tail leaves saturation and the output common mode
       collapses to VSS (``thd`` -12.8 dB at ss_cold_low, ``slew`` timing
       the collapse at 1.29 V/us at tt).
     - Blocks the readout at 1.62 V and the thd row.
     - VCM is a design value (1.09 V in ``fbdda/sizing/design.tcl``) that
       every bench reads from ``build/fbdda/levels.spice``. ``make
       sizing`` prints the window's floor and ceiling at each corner and
       fails when VCM lies less than 50 mV inside either. The input pairs
       stay nfet_01v8.
     - ``make sizing``, as recorded in ``fbdda/sizing/README.md``: 60 mV
       over the floor at ss_cold_low, 73 mV under the ceiling at
       ss_hot_low; ``tests/sizing_window.test``; ``signoff run
       signoff/fbdda.toml`` on the schematic at 1161847, as recorded in
       ``fbdda/README.md``: ``thd`` -96.7 to -109.1 dB, ``fig4`` 4(c)
       63 to 72 dB better than 4(a), and ``slew`` 4.9 to 7.4 V/us with the
       output at its target, at the seven corners; ``make wl-study`` at
       54703b0, as recorded in ``study/wl_sweep/README.md``: the floor at
       every corner for 13 input pairs, which leaves 50 mV under VCM only
       from 80/1 up at L = 1 um
   * - 16
     - At 1.62 V the window's ceiling is set by the CMFB pair, whose drain
       sits at VDD less the VSG of a slow pfet diode, and lies under the
       floor. At 1.04 V the low tail just reaches 50 mV over VDSAT at
       ss_cold_low, while the CMFB pair is in triode at sf_cold_low.
     - Blocks the readout at 1.62 V, thd and fig4.
     - The CMFB diodes and the CMFB part of the loads are lvt, which
       raises the pair's drain, and M9, the tails and the input pairs are
       wider, which lowers the floor. The window counts MC1, MC2, MCT, the
       input device at the crest and M9 at the crest.
     - ``make sizing`` as above; ``tests/fbdda_window.test``, a DC sweep
       of VCM in the unity buffer at sf_cold_low and ss_cold_low with the
       trough and the crest applied (at ec19c2e, edges within 6 and 9 mV
       with VDSAT as 2 ID / gm, and the floors with BSIM's vdsat 39 and
       40 mV off, inside the band of 40 mV)
   * - 17
     - The ``loop`` failure at tt was ngspice's fallback, not a latch.
       Gmin and source stepping fail, and the transient operating point
       can't charge the 1 F injection capacitor, so the bench reads both
       outputs at 1.5 mV.
     - Voids phase_margin once VCM moves.
     - Every bench starts from nodesets on VOP, VON, X1 and X2, and prints
       the reason and exits 1, so that its rows fail, when its output
       common mode sits more than 50 mV from VCM. The Fig. 4(a) copies in
       ``thd`` and ``fig4``, whose wiring has a second DC solution, are
       held at VCM for the first microsecond and leave out their record
       when they stray.
     - ``tests/fbdda_op.test``: every bench stops at 51 mV on a stand-in
       and passes at 49 mV, and ``op`` and ``cmfb`` stop on the planted
       ``tests/faults/guard_cmfb_sense_tied.patch``; ``signoff run
       signoff/fbdda.toml`` at 1161847: ``loop`` at the seven corners
       (61.5 to 90.0 degrees, 80.6 at ff_cold_high, where Newton failed
       without the nodesets)
   * - 18
     - A start-up figure against the output's own settled value reads
       zero when the amplifier is stuck (519 mV from VCM at sf_cold_low
       with VCM at 1.06 V, settled to 10 uV).
     - The check can't catch what it is for.
     - ``startup`` ramps VDD, VCM and IBIAS from zero in 10 us and prints
       ``startup_error_mv``, the larger of the output common mode's
       distance from VCM and the differential output's distance from
       zero, 50 us after the ramp, held by an own goal of at most 50 mV.
     - ``signoff run signoff/fbdda.toml`` at 1161847: ``startup`` 3.5 to
       7.3 mV at the seven corners; ``tests/fbdda_startup.test``: the
       planted ``tests/faults/startup_stuck.patch`` reads 738 mV at tt
   * - 19
     - Raising VCM and adding the pre-layout loads take the phase margin
       under 55 degrees at sf_cold_low (53.8 degrees with 0.2 pF more per
       output and 30 fF per first-stage node).
     - Blocks phase_margin after extraction.
     - The benches carry 0.25 pF more on each output and 0.1 pF on each
       first-stage node, and Cc and Rc were chosen again after VCM (4
       units of 28.5 um, 4 segments of 4.6 um), aiming for 60 degrees on
       the schematic at every corner.
     - ``signoff run signoff/fbdda.toml`` at 1161847: ``loop`` 61.5
       degrees at sf_cold_low and 63.2 at fs_hot_high, the least two; the
       fault ``cc_quarter`` reads 16.0 to 26.4 degrees; ``signoff run
       signoff/fbdda.toml`` on the layout at 3306cf6: ``loop`` 60.6
       degrees at sf_cold_low and 51.4 at fs_hot_high, and at b6376a7
       60.4 and 51.25, under the row, so ``fbdda:spec:phase_margin``
       stays pending; ``signoff sim signoff/fbdda.toml loop --corner
       fs_hot_high`` on copies of the extracted netlist puts about 6
       degrees of the loss on the wiring of X1 and X2 and about 4 on
       the wiring resistance (``fbdda/README.md``, After extraction)
   * - 20
     - With device instances renamed as extraction renames them, ``op``
       prints ``sat_margin_mv = 1e9``, which passes its goal, and the
       device currents read 0.
     - The only gating guard on the window passes silently.
     - ``op`` counts the values it reads and withholds the margin and
       exits 1 when one is missing. Every VDS comes from net voltages, and
       MC1, MC2, MCT and the floating-pair sinks join its groups. VDSAT
       and the output currents come from shadow devices in the bench, one
       finger of each group on copies of its labelled nets, and so do
       the drive currents of ``slew``.
     - ``tests/fbdda_op.test``: the shadows' readings against the
       devices read by name within 0.1 %, ``op`` on a netlist with every
       instance renumbered, and shadows missing or of a wrong flavour,
       which withhold the margin; ``signoff run signoff/fbdda.toml`` on
       the layout at 3306cf6: ``op`` reads every value on the extracted
       netlist at the seven corners, least margin 76.8 mV at fs_hot_high

A review of the column plan found the cases below by reading it. The
first was confirmed by a one-corner simulation; the second holds by
reasoning on the plan's bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - At ss_cold_low with VDD = 1.62 V, a small transmission gate of
       standard devices passing VCM reads 3.4 Mohm (27 kohm at tt), so the
       column reset takes microseconds after a weight write, and a gain
       switch on the FBDDA's input gates puts a pole near 0.4 MHz into a
       loop meant to cross near 5 MHz. The gain rows would still pass,
       because the gates draw no DC current.
     - Breaks the readout at the slow cold corner.
     - Reset and gain switches are low-threshold (46 kohm there) or have
       boosted gates, with a resistance limit at VCM at ss_cold_low. Reset
       is checked after a weight write, and the readout's loop phase
       margin is probed at each gain setting.
     - ``study/switch_at_vcm`` (run.sh); ``okaweave:cim:switch_at_vcm``,
       ``okaweave:cim:readout_loop_per_gain``
   * - 22
     - Column N stores the complement of column P and the compute path
       outputs only their difference. With every read device of column N
       stuck, a row with weight 1 gives +u in place of +2u and one with
       weight 0 gives -u, so all 16 rows read right and the pattern bench
       counts no errors with 16 of 32 cells never seen.
     - Hides dead cells.
     - The pattern bench judges each of the 32 cells by its own column's
       step from the reset level, by sign and least size, and writes and
       reads both values in every cell.
     - ``okaweave:cim:pattern_per_cell``

The column plan's rows were numbered 15 and 16 before the review of the
common-mode window, and are now 21 and 22. The CI run time was not part
of the column review. The CMFB loop's phase margin was not computed
there, and it stands as the stretch row ``cm_phase_margin``
(``okaweave:fbdda:cm_loop_second_look``).

The first layout's extraction was measured at seven corners, and the
plan's repairs for it were reviewed by reading and by one-thread ngspice
runs on the extracted netlist and on the schematic. That review numbered
its findings 21 to 26; they are 23 to 28 here. The rows below are the
ones that the common-mode repair covers. Findings 21 to 23 (the gain
shelf, Rc against the passives' spread, and choosing Cc and Rc on the
extraction) and 26 (the wiring target on the first-stage nodes) belong
to the compensation and floor-plan work and are not yet in this table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Moving 8 of the 24 fingers of M5 and M6 onto the CMFB gate raised
       the CM loop gain 2.4 times at tt, while the CM unity-gain
       frequency went from 0.95 to 2.50 MHz and the CM phase margin from
       80.3 to 50.9 degrees at tt (44.3 at sf_cold_low).
     - Blocks the output_cm_error row and the CM margin of 60 degrees.
     - The error's sources were found by gate steps of each device's
       threshold sigma. MLR and MRL gave 90 % of the variance, so they
       are twice as large. The CMFB part takes 4 fingers of each fixed
       load (8 of 28 uA), which doubles the CM loop's gain, and its
       diodes and loads are 9/1.2 um in place of 9/2 um, which keeps the
       CM phase margin at 65.9 degrees or more on the schematic.
     - ``make cm-variance`` and the variance tables in
       ``fbdda/README.md``; ``tests/fbdda_hand.test`` (the table's total
       against 30 samples, the CM shift per uA against ``cm_shift``);
       ``output_cm_error`` and its goal in ``signoff/fbdda.toml``; the
       300-sample run with seed 2512 in ``fbdda/README.md``;
       ``cm_phase_margin`` at seven corners in ``make check``
   * - 27
     - After extraction fs_hot_high reads 104.2 uA with M9 at 17.2 uA a
       stage, 0.8 uA under the sizing's 105 uA bound, and tripling the
       CMFB pair's 4 uA gives about 112 uA.
     - Breaks the sizing's 105 uA bound; the 120 uA row still holds.
     - The 2 uA that the larger load reference takes comes back from the
       pfet reference branch: MR and MPR are removed and MSN copies MLR.
       The CMFB pair keeps its 4 uA.
     - ``make sizing`` (the 105 uA bound on the hand figures);
       ``supply_current`` on both runs of ``make check`` (103.6 uA at
       fs_hot_high on the schematic)
