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
     - ``okaweave:fbdda:stack_windows``, ``okaweave:fbdda:bench_op``,
       ``okaweave:fbdda:bench_openloop``
   * - 2
     - With 2 uA per input device and 1.3 pF, the unity-gain frequency is
       3.9 to 4.1 MHz at ss_hot_low with the high MIM corner.
     - Blocks unity-gain frequency.
     - Cc is sized at ss_hot_low with high MIM from characterised gm1 with
       10 % margin, and phase margin is checked at ff_cold_high with low
       MIM.
     - ``okaweave:fbdda:bench_openloop``, ``okaweave:fbdda:bench_loop``
   * - 3
     - With 8 uA tails in a 48 uA budget, doubling the tail ratio reads
       about 56 uA, so the tail fault can never fail the current row.
     - Blocks a named fault.
     - The tails carry 44 of about 88 uA, the fault reads about 132 uA, and
       the supply current stays within 105 uA at every corner.
     - ``okaweave:fbdda:faults``
   * - 4
     - The readout wired with both columns on port p puts plus or minus
       0.25 V on one pair, which compresses 6.3 % at the peak (THD of
       -33 dB).
     - Breaks the readout.
     - The readout is wired in the Fig. 4(c) category, with each column on
       its own pair.
     - ``okaweave:fbdda:bench_thd``, ``okaweave:fbdda:bench_fig4``,
       ``okaweave:cim:bench_mac``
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
     - Loads with L of 2 um or more and WL of 40 um2 or more, gm5/gm1 at
       0.5 or below, and 3 sigma under 10 mV at tt as the aim.
     - ``okaweave:fbdda:bench_offset``, ``okaweave:fbdda:mc``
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

A second review of the plan found the cases below by reading it. The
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
   * - 11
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
   * - 12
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

The CI run time was not part of the review. The CMFB loop's phase margin
was not computed, and it stands as a stretch row
(``okaweave:fbdda:stretch``).
