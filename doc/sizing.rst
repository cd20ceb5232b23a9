Stage sizing and characterisation
=================================

Each stage delays one input by the offset T_off against the other and lets
two MIM-loaded NAND latches resolve the difference. Its gain is about
2τ/T_off − 1. T_off comes from inverters discharging a MIM load and τ from a
latch discharging a MIM load, so the capacitor corner cancels in the ratio
and only the difference in drive between the delay inverter and the latch
moves it across corners. Stage 1 passes its decision through a falling-edge
stretch to stage 2, whose T_off is G1 times larger.

Sizes and the tables
--------------------

The first-cut sizes follow from the gm/ID and inverter delay tables that
``scripts/tables.py`` writes to ``build/tables/`` (model DC sweeps and
inverter chains, three corners). If ``build/tables`` is missing, you can
make it with ``build/venv/bin/python scripts/tables.py``.

.. list-table:: Figures from the tables (model runs of scripts/tables.py)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Table
   * - nfet_01v8, L = 0.15 µm, I_D per µm at V_GS = VDD/2
     - 40.9 µA
     - 6.1 µA
     - 94.6 µA
     - gmid_<corner>.csv
   * - nfet_01v8, L = 0.15 µm, I_D per µm at V_GS = VDD
     - 440 µA
     - 345 µA
     - 515 µA
     - gmid_<corner>.csv
   * - nfet_01v8_lvt, L = 0.15 µm, I_D per µm at V_GS = VDD/2
     - 87.0 µA
     - 20.7 µA
     - 164 µA
     - gmid_<corner>.csv
   * - Inverter fall delay per fF of MIM, 1 µm NMOS
     - 2.00 ps
     - 2.41 ps
     - 1.80 ps
     - delay_<corner>.csv
   * - Inverter fall delay per fF of MIM, 2 µm NMOS
     - 0.97 ps
     - 1.11 ps
     - 0.91 ps
     - delay_<corner>.csv
   * - cap_mim_m3_1, 2 µm square
     - 9.24 fF
     - 11.24 fF
     - 7.52 fF
     - delay_<corner>.csv

The nfet current at VDD/2 spreads 15 to 1 over the corners, against 1.5 to 1
at full gate drive. The latch starts to regenerate from a large imbalance
with its NMOS near full drive, and the delay NMOS discharges its MIM with its
gate near VDD for most of the edge. Both therefore follow the full-drive
current more than the current at VDD/2, which is why
the latch is sized against the delay cell and not from C/g_m at VDD/2. The
cross-coupled NMOS pair of the latch and the delay NMOS are lvt devices,
whose current at VDD/2 spreads only 8 to 1 and keeps the overdrive up at
ss_cold.

T_off is the extra MIM on the falling node of the long path times the delay
slope. With the 1 µm inverter of the tables, the 4 µm against 2 µm MIM of
stage 1 gives 51 ps at tt and the 8 µm against 2 µm MIM of stage 2 gives
247 ps. The delay cell (``tda_invl``, an lvt NMOS with an L = 0.35 µm lvt
PMOS behind a MIM-loaded first inverter) is not the inverter of the tables,
so the stage runs below give 65 ps and 278 ps. The tables set the MIM sizes
to first order, and the figures that the model uses are those of the stage
runs. The slopes move by +20% and −10% from tt to ss_cold and ff_hot, and
the MIM by +22% and −19%, which together predict T_off at 1.46 and 0.73
times its tt value. Stage 1 measures 1.62 and 0.70.

Offset-critical devices are sized from the kit's mismatch expressions, which
the gm/ID tables give as sigma(Vth) for 1 µm² (column
``sigma_vth_mv_1um2``). The figures below scale that by the gate area. Both
stages use the same latch devices.

.. list-table:: sigma(Vth) from gmid_tt.csv, scaled by 1/sqrt(W L)
   :header-rows: 1

   * - Device
     - Size (µm)
     - sigma(Vth)
   * - latch set and reset NMOS, nfet_01v8
     - 2 / 0.15
     - 11.2 mV
   * - latch cross-coupled NMOS, nfet_01v8_lvt
     - 0.5 / 0.15
     - 19.9 mV
   * - latch cross-coupled PMOS, pfet_01v8
     - 1 / 0.15
     - 15.1 mV
   * - latch set and reset PMOS, pfet_01v8
     - 3 / 0.15
     - 8.7 mV
   * - delay NMOS, nfet_01v8_lvt
     - 1 / 0.15
     - 14.1 mV
   * - delay PMOS, pfet_01v8_lvt, stage 1
     - 3 / 0.35
     - 10.6 mV
   * - delay PMOS, pfet_01v8_lvt, stage 2
     - 6 / 0.35
     - 7.5 mV

The tables evaluate the mismatch expression at W = 2 µm. The scaling to
other widths assumes that sigma(Vth) goes as one over the square root of
the gate area.

Block characterisation
----------------------

``scripts/characterize.py`` instantiates ``tda_stage1`` feeding
``tda_stage2`` exactly as ``tda_top`` does, with each stage's own header and
wire loads, SLEEP tied to VSS and CLAMP_N tied to VDD at the stage ports.
IN_P and IN_N are driven through 200 Ω with 50 ps edges, 2.5 ns high and
1.5 ns low. OUT_P and OUT_N carry the top level's output clamp devices (held
off), a sky130_fd_sc_hd__buf_4 input and 20 fF. One run per corner converts
a warm-up pulse, the nine inputs from −20 ps to +20 ps in steps of 5 ps (in
the order 0, +20, −20, +5, −15, +15, −5, +10, −10 ps) and a tail pulse.
Only the nine are measured. Every edge is timed at VDD/2.

To rerun the characterisation and its tests:

.. code-block:: sh

   build/venv/bin/python scripts/characterize.py
   build/venv/bin/python scripts/characterize.py --step-check 2
   build/venv/bin/python -m pytest tests/test_characterize.py

The first command writes ``build/characterize/blocks.csv`` and prints the
table and any flag. The second compares ``tran 5p`` with a finer step at one
corner.

The figures are defined as follows:

- T_off is the time from S to R at the latch pins at ΔT = 0, averaged over
  latches A and B.
- τ is the negative slope of T_out against ln Δ, where Δ = t(R) − t(S) at
  the latch pins and T_out runs from R to the rising edge of that latch's
  XOR output (stage 1 before the stretch, stage 2 at OUT_P and OUT_N). Both
  latches are pooled over the nine inputs.
- G is the best-fit slope of t(OUT_N) − t(OUT_P) of the stage against
  t(IN_N) − t(IN_P) of the stage over the nine inputs.
- The decision time runs from the IN_P edge to the later XOR output edge of
  the stage at ±20 ps. The decision margin runs from that instant to the
  earlier falling edge of the stage's inputs.
- The recovery margin runs from the instant at which all four latch outputs
  of the stage are back within 10% of VDD to the next rising edge of the
  stage's inputs (and, in the second figure, of its latch pins). It is the
  worst of the nine conversions.
- The stretch delay runs from the falling edge of the stage-1 XOR output to
  the falling edge of the stretch output, averaged over both cells.

.. list-table:: Stage 1 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - T_off1
     - 65.1 ps
     - 105.3 ps
     - 45.7 ps
   * - τ1
     - 172.8 ps
     - 256.7 ps
     - 126.3 ps
   * - 2τ1/T_off1
     - 5.31
     - 4.88
     - 5.52
   * - 2τ1/T_off1 against tt
     - reference
     - −8.1%
     - +4.0%
   * - G1 (best fit)
     - 4.47
     - 3.96
     - 4.84
   * - 2τ1/T_off1 − 1
     - 4.31
     - 3.88
     - 4.52
   * - Decision after IN_P, +20 ps / −20 ps
     - 0.80 / 0.78 ns
     - 1.08 / 1.06 ns
     - 0.67 / 0.65 ns
   * - Decision margin to the input fall, +20 ps / −20 ps
     - 1.70 / 1.70 ns
     - 1.42 / 1.42 ns
     - 1.83 / 1.83 ns
   * - Recovery margin, inputs / latch pins
     - 1.04 / 1.34 ns
     - 0.82 / 1.25 ns
     - 1.13 / 1.37 ns
   * - Stretch falling-edge delay
     - 323 ps
     - 611 ps
     - 213 ps
   * - Run
     - scripts/characterize.py, schematic, corner tt
     - scripts/characterize.py, schematic, corner ss_cold
     - scripts/characterize.py, schematic, corner ff_hot

.. list-table:: Stage 2 behind stage 1 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - T_off2
     - 277.9 ps
     - 455.9 ps
     - 202.1 ps
   * - τ2
     - 663.6 ps
     - 989.8 ps
     - 468.1 ps
   * - 2τ2/T_off2
     - 4.78
     - 4.34
     - 4.63
   * - 2τ2/T_off2 against tt
     - reference
     - −9.1%
     - −3.0%
   * - G2 (best fit)
     - 3.90
     - 3.37
     - 3.95
   * - 2τ2/T_off2 − 1
     - 3.78
     - 3.34
     - 3.63
   * - Decision after IN_P, +20 ps / −20 ps
     - 2.60 / 2.58 ns
     - 3.49 / 3.47 ns
     - 2.22 / 2.20 ns
   * - Decision margin to the input fall, +20 ps / −20 ps
     - 0.69 / 0.69 ns
     - 0.35 / 0.35 ns
     - 0.86 / 0.86 ns
   * - Recovery margin, inputs / latch pins
     - 0.90 / 1.27 ns
     - 0.36 / 0.89 ns
     - 1.10 / 1.40 ns
   * - Run
     - scripts/characterize.py, schematic, corner tt
     - scripts/characterize.py, schematic, corner ss_cold
     - scripts/characterize.py, schematic, corner ff_hot

The stage-2 inputs are the stretch outputs of stage 1, so stage 2 sees
about ±G1·20 ps.

Flags
-----

Corner tracking holds. 2τ/T_off stays within −15% to +25% of its tt value in
both stages at both corners (−8.1% and +4.0% in stage 1, −9.1% and −3.0% in
stage 2).

Stage 2 finishes within the 4 ns period at ss_cold. It decides 3.49 ns after
the IN_P edge at +20 ps, 0.35 ns before its inputs fall, and its latch
outputs are back within 10% of VDD 0.36 ns before its inputs rise for the
next conversion. With the 3 µm reset PMOS of stage 1 it missed that by
0.15 ns, so stage 2 uses 6 µm (doc/failures.rst).

At tt, 2τ1/T_off1 is 5.31 against the 4.9 that the Budgets section of the
architecture assumes, and 2τ2/T_off2 is 4.78. The total gain is set by the
whole-circuit sweep.

Crossings
---------

The block benches were also run once, outside CI, at three crossings of the
specification's ranges: ff_hot_low (ff, 1.62 V, 125 °C, R and C low),
ss_cold_caplow (ss, 1.62 V, −40 °C, R and C low) and ff_hot_caphigh (ff,
1.98 V, 125 °C, R and C high). scripts/corners.py defines them. No block
stopped working and no flag was raised.

.. list-table:: Crossings (schematic, scripts/characterize.py and scripts/gate_bench.py)
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_caplow
     - ff_hot_caphigh
   * - 2τ1/T_off1 against tt
     - +9.0%
     - −0.5%
     - −0.9%
   * - 2τ2/T_off2 against tt
     - +4.3%
     - −7.9%
     - −5.2%
   * - G1, G2
     - 5.03, 4.24
     - 4.40, 3.46
     - 4.44, 3.67
   * - Stage-2 decision margin / recovery margin at its inputs
     - 0.56 / 1.00 ns
     - 0.55 / 0.51 ns
     - 0.70 / 1.06 ns
   * - VDDV charge time (stage 2), inrush of both headers
     - 6.3 ns, 11.1 mA
     - 5.6 ns, 14.1 mA
     - 5.6 ns, 15.6 mA
   * - VDDV droop in the decision window (stage 2)
     - 15.2 mV
     - 17.7 mV
     - 12.2 mV

The whole circuit was also run at ff_hot with VDD at 1.62 V
(``signoff sim signoff/tda.toml sweep --corner ff_hot --at vdd=1.62``, and
the same for wakeup): gain 21.1, linearity 4.4%, no conversion in error,
power 1.03 mW and a wake-up of 13.2 ns, all within the rows that apply
at every corner.

What was and was not run
------------------------

Every figure above is a schematic run of ``scripts/characterize.py`` with
``tran 5p`` at tt, ss_cold and ff_hot. At tt, ``tran 2p`` agrees with
``tran 5p`` within 0.08% on T_off, τ, G and the decision times of both
stages. At ss_cold, ``tran 2p`` stops with "Timestep too small" at the node
``xs1.xgate.gate`` at 20.5 ns (an input corner), so that corner was checked
with ``tran 2.5p`` instead, which agrees within 0.09%.

Mismatch, the extracted stage-1 layout, corners of mixed process (sf, fs)
and inputs beyond ±20 ps were not run here.
