# tandem-offset-readout

tandem-offset-readout is a capacitive readout macro for a digital MEMS
microphone in IHP SG13G2. It reads a single-ended sensor of 1.5 to 6 pF static
capacitance with up to +-1.0 pF of signal and delivers a 1 MHz one-bit density
stream over an 8 kHz band (OSR 64), from 1.08 to 1.32 V and -20 to 85 C.

The sensor's static charge is removed before it reaches the front-end output,
in two steps. A 4-bit bank of 0.4 pF MIM units (C_C) takes the bulk of it by a
binary search, and an 8-bit resistor-string voltage Vctrl on a fixed 1 pF C_A
takes the rest, so that

    (VDD - VCM) C_C + (VDD - Vctrl) C_A = VCM C_S,static

and the front end carries only the signal. A switched-capacitor C/V converter
with correlated double sampling feeds a second-order one-bit modulator, and the
canceller logic finds both codes from the bitstream and freezes them.

```
          vcm_fe                                        vcm_mod
            |                                              |
 sense --[cv_net]--[ota]==[int_net]--[ota]==[int_net2]--[ota]==[cmp]--> bit
            |   ^        front end        modulator                       |
  [cc_bank]-+   | C_A                                                     |
      ^         +--[dac_buf]--[fdac]   fine DAC                           |
      | coarse[3:0]              ^ fine[7:0]                              |
      +----------------------- canceller (SystemVerilog) <----------------+
 clk --[clkgen]--> phases      ibias --[bias]--> OTA and buffer references
```

## Results

Every figure below was read from the whole `signoff run` that `.ci/run` made on
a clean clone of commit 5ed34ee (SIGNOFF OPEN on signoff/readout.toml, SIGNOFF
PASS on signoff/ota.toml). The front-end OTA is drawn (layout/ota.tcl), and
every bench that holds an OTA simulates its extraction, with Magic's parallel
fingers merged by layout/merge_fingers.tcl. Rows marked "extracted" come from
that netlist, the others from the schematics (xschem netlists with junction
areas and estimated wire loads). signoff's own table calls every figure of
this configuration "met on the schematic", that of a command bench too,
although the run's netlist (cells.spice in each run folder) holds the
extracted OTA. The canceller's rows come from its Icarus testbenches around
the real-number model (tb/ and model/, doc/canceller.rst and doc/model.rst)
and from the stock OpenROAD flow
(flow/), whose slacks are the worst of its slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate. The model itself runs on
the plan's nominal values, and its own rows are not built yet.

| Row | Limit | Result | Corners | Netlist | Bench |
| --- | --- | --- | --- | --- | --- |
| Test-mode coarse lock at 3.0 pF, cycles | at most 80 | 64 | all four | extracted OTA | coarse_lock |
| Test-mode coarse lock, code error | at most 1 | 0 at tt (code 5), 1 elsewhere (5 for 4 at ss_hot and ss_cold, 7 for 6 at ff_cold) | all four | extracted OTA | coarse_lock |
| Front-end settling to 0.1 % of a 0.3 V step, 6 pF, worst of both signs and every coarse and fine split | 350 ns | 250.8 to 310.4 ns (steps of 0.2976 to 0.2997 V and -0.2996 to -0.3014 V) | all four | extracted OTA | fe_settle |
| Front-end settling of a +0.3 V step, worse split (own row) | 350 ns | 250.8 to 286.2 ns | all four | extracted OTA | fe_settle |
| Front-end settling of a -0.3 V step, worse split (own row; no code reaches it at ff_cold) | 350 ns | 245.5 to 310.4 ns | tt, ss_hot, ss_cold | extracted OTA | fe_settle |
| Front-end loop phase margin, 6 pF and 1.5 pF | 60 degrees | 93.47 to 94.27 degrees | all four | extracted OTA | fe_settle |
| OTA DC gain, 30 mismatch samples | 55 dB | 62.58 to 63.09 dB | ss_hot | extracted OTA (samples) | ota_dc |
| OTA swing with the gain held, 30 samples | 0.25 V | 0.2665 to 0.2724 V | ss_hot | extracted OTA (samples) | ota_dc |
| OTA DC gain of the drawn core alone (signoff/ota.toml) | 55 dB | 62.81 to 68.58 dB | all four | extracted OTA | ota_dc |
| Fine DAC smallest step (monotonic) | above 0 mV | 1.21 to 1.44 mV | all four | schematic | fine_dac |
| Fine DAC buffer loop phase margin | 60 degrees | 94.3 to 111.0 degrees | all four | schematic | dac_buf_loop |
| Integrator loop phase margin | 60 degrees | 65.31 to 75.68 degrees | all four | extracted OTA | int_loop |
| Common-mode loop phase margin | 60 degrees | 67.87 to 76.86 degrees | all four | extracted OTA, opened | cmfb_loop |
| Start-up of OTAs, references, bias and clock | 20 us | 3.56 to 4.57 us | all four | extracted OTA | startup |
| Analog power | 1.0 mW | 0.801 mW | tt | extracted OTA | power |
| Autozero loop phase margin in phase 1, three codes (own row) | 60 degrees | 65.18 to 67.21 degrees | all four | extracted OTA, opened | fe_autozero |
| Clock non-overlap gap, 10 % thresholds (own row) | 5 ns | 5.19 to 10.05 ns | all four | schematic | clkgen_gap |
| Sense switch on-resistance (own row) | 1 kohm | 837 ohm | ss_cold | schematic | switch_ron |
| Comparator decision, 1 mV (own row) | 20 ns | 1.0 to 3.4 ns | all four | schematic | cmp_decision |
| vcm_fe movement for +-1 pF (own row) | 2 mV | 1.43 to 1.47 mV | all four | extracted OTA | fe_signal |
| Front-end second harmonic for +-1 pF (own row) | -60 dB | -62.9 to -70.9 dB | all four | extracted OTA | fe_signal |
| Output common mode 350 ns into phase 2, worst of the steps (own row) | 0.15 mV | 0.008 to 0.073 mV | all four | extracted OTA | fe_settle |
| Even shift of the output common mode (own row) | 0.5 mV | 0.059 to 0.086 mV | all four | extracted OTA | fe_signal |
| Vctrl kick at the end of phase 1 (own row) | 0.7 mV | 0.07 to 0.17 mV | all four | schematic | vctrl_kick |
| Canceller testbench failures, around the model | 0 | 0 of 28 checks | | RTL and model | logic_bench |
| Unknown canceller outputs after reset, both modes | 0 | 0 | | RTL | logic_reset |
| Canceller setup slack, routed | 0 ns | 398.21 ns | slow and fast Liberty | routed netlist | logic_flow |
| Canceller hold slack, routed | 0 ns | 0.116 ns | slow and fast Liberty | routed netlist | logic_flow |
| Canceller routing, DRC and antenna violations | 0 | 0 | | routed design | logic_flow |

"Opened" marks the two benches that break the OTA inside its cell. They copy
the run's own OTA netlist with chosen terminals on new ports
(bench/common/open_ota.tcl) and run their decks as command benches
(bench/common/run_deck.tcl). The loop benches take their AC analyses about an
operating point held by 1 GH ties, and each tie is judged by its current: an
OTA output's current times its open-loop output resistance stays within
10 mV, a floating node's drift over one phase within 1 mV, and the untied
nodes within 10 mV of the transient. The worst of these in the run was
9.17 mV at an output (fe_settle, 6 pF, ss_cold).

Every transistor row is met at every corner of the lock. Outside CI, `make
crossings` last ran at commit fce1768, whose circuit had a larger Cc and met
every row at ten crossings; on the present circuit fe_settle alone was run at
the three ff, 85 C crossings, where its steps settle in 233.5 to 327.8 ns (commit 1a24fb0)
(doc/design_review.rst, Crossings). The rest of the crossings is on
signoff/pending. The planted faults (a
sense switch on the wrong phase, the canceller's carry reversed, its ones
counter left out of the reset) each failed their rows in the same run.

One sign-off run of signoff/readout.toml in the CI run of commit 5ed34ee
took 190.5 core-minutes, which `make test` counts as 797 whole-circuit
cycles of 13.98 s (the mean coarse_lock cycle of the same run) and 297 s of
Icarus and OpenROAD CPU apart, with 25 min 23 s of wall time on eight cores.
The whole `.ci/run` took 26 min 23 s. fe_settle, which runs every split of
both signs of its step, takes 114 of those cycles (doc/simulation_speed.rst,
Bench costs). The present benches aim at 650, so that the model
and the agreement fit within the budget of 1300, and the shortfall is on
signoff/pending with each bench's share (doc/simulation_speed.rst, Bench
costs). The residual DC, in-band noise, SNDR and model-agreement rows wait
for the model's parameters from block runs and its benches, and
signoff/pending lists each of them with its reason.

The drawn core (96.5 um x 289 um) is shown below and described in
doc/layout.rst.

![OTA core](doc/ota_layout.png)

![Coarse search at tt](doc/coarse_lock_tt.png)

The plot shows the test-mode coarse search of the whole circuit at tt with
3.0 pF (bench coarse_lock of the CI run of commit 7ab24f7, drawn by `make
plots LOCK_RUN=...` from that run's folder, before the CDS switches were
doubled). The code starts at 8,
keeps or drops each bit in 16-cycle windows whose first cycle resets both
integrators, and ends on the ideal code 5.

## Sign-off

The project's sign-off is the machine's `signoff` command, which this project
needs and does not contain. `signoff run signoff/readout.toml` runs every bench
at the corners of the locked limits and judges each figure, and
`signoff run signoff/ota.toml` checks the drawn OTA core (DRC, LVS, extraction
and its gain row). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on signoff/pending.

## Running

On a fresh machine of this kind, from the project's root:

    bash .ci/run      # installs what is missing, builds, runs the tests and the sign-off
    make typ          # the whole circuit at the typical corner, with its figures

Other targets: `make netlist` (xschem netlists into build/xschem/), `make rtl`
(the canceller for d_cosim), `make tb` (the canceller's testbenches in
Icarus), `make model` (the model's equations and a normal-mode lock),
`make lock-sweep` (test-mode locks of the model over 1.5 to 6 pF), `make flow`
(the canceller through the stock OpenROAD flow into build/flow/), `make logic`
(both testbenches and the flow),
`make check` (tests of the measurement and netlist scripts), `make corners`
(every bench at every corner, judged), `make core` (the OTA layout into
build/layout/), `make extracted` (its merged extraction), `make drc`, `make lvs`
and `make pex` (the core's checks alone), `make mc` (mismatch runs of the fine
DAC and the comparator), `make crossings` (the blocks' benches at the
crossings of the corners) and `make review` (the design review's runs). The
last three run outside CI, and their results are recorded in
doc/design_review.rst. `make plots` draws the coarse-lock figure below from a
sign-off run's folder and needs gnuplot (Debian's gnuplot-nox).

## Ports

| Pin | Direction | Description |
| --- | --- | --- |
| vdda, vssa | supply | analog, 1.08 to 1.32 V |
| clk | in | 1 MHz sampling clock, 50 % duty |
| ibias | in | 10 uA reference current sourced into the pin |
| sense | analog | sensor electrode |
| coarse[3:0], fine[7:0], int_rst | in | from the canceller, on vddd levels |
| bit | out | latched comparator decision |

The canceller runs on vddd and adds rst_n, test_mode, scan_en, scan_in, force,
scan_out, pdm, coarse_lock and fine_lock at the IP's boundary.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | leaf cells, one schematic each |
| spice/ | frontend, modulator, fine_dac and readout |
| rtl/ | the canceller |
| model/ | the real-number model of the readout, its equation check and its lock runs |
| tb/ | the canceller's testbench around the model and its reset test |
| flow/ | the canceller's OpenROAD configuration, SDC, flow script and report reader |
| bench/ | ngspice decks, one for each figure, and their measurement scripts |
| layout/ | the OTA core's Magic script and the finger-merging script |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| tests/ | tests of the scripts, their cases and the planted faults |
| doc/ | canceller, model, design review, design notes, layout notes, simulation time |
