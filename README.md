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

All figures come from transistor-level simulation of the schematics (xschem
netlists with junction areas and estimated wire loads), run through
`signoff sim signoff/readout.toml BENCH --corner CORNER` on the netlists of this
commit, and were read again from the whole `signoff run signoff/readout.toml`
that `.ci/run` made on a clean clone of commit 95c431f (SIGNOFF OPEN). No block is drawn yet, so no figure comes from an extracted layout, and
the behavioural model is not built yet.

| Row | Limit | Result | Corners | Bench |
| --- | --- | --- | --- | --- |
| Test-mode coarse lock at 3.0 pF, cycles | at most 80 | 64 | all four | coarse_lock |
| Test-mode coarse lock, code error | at most 1 | 0 at tt (code 5), 1 elsewhere (5 for 4 at ss_hot and ss_cold, 7 for 6 at ff_cold) | all four | coarse_lock |
| Front-end settling to 0.1 % (schematic) | 350 ns | 186 to 295 ns | all four | fe_settle |
| Front-end loop phase margin | 60 degrees | not measured, see below | | fe_settle |
| OTA DC gain, 30 mismatch samples | 55 dB | 63.4 to 64.5 dB | ss_hot | ota_dc |
| OTA swing with the gain held, 30 samples | 0.25 V | 0.279 to 0.285 V | ss_hot | ota_dc |
| Fine DAC smallest step (monotonic) | above 0 mV | 1.21 to 1.44 mV | all four | fine_dac |
| Fine DAC buffer tail source-drain voltage at code 255 | 0.1 V | 0.195 V | ss_cold | fine_dac |
| Fine DAC buffer loop phase margin | 60 degrees | 94 to 111 degrees | all four | dac_buf_loop |
| Analog power | 1.0 mW | 0.670 mW | tt | power |
| Clock non-overlap gap (own row) | 5 ns | 6.2 to 13.0 ns | all four | clkgen_gap |
| Comparator decision, 1 mV (own row) | 20 ns | 1.0 to 3.4 ns | all four | cmp_decision |
| vcm_fe movement for +-1 pF (own row) | 2 mV | 0.92 to 0.99 mV | all four | fe_signal |
| Front-end second harmonic for +-1 pF (own row) | -60 dB | -32.7 to -34.2 dB, unmet | all four | fe_signal |
| Canceller testbench failures | 0 | 0 | | logic_bench |
| Unknown canceller outputs after reset | 0 | 0 | | logic_reset |

The front-end loop's phase margin is not taken yet. In phase 2 the CDS and
CMFB plates have no DC path, so the operating point that an AC analysis needs
leaves the outputs off their common mode, and the bench then refuses to print
a margin. The residual DC, in-band noise, SNDR and model-agreement rows wait
for the behavioural model, and the integrator and CMFB margins, start-up and
the canceller's flow script have no bench yet. signoff/pending lists each of
them with its reason.

![Coarse search at tt](doc/coarse_lock_tt.png)

The plot shows the test-mode coarse search of the whole circuit at tt with
3.0 pF (bench coarse_lock, `make plots` from its run): the code starts at 8,
keeps or drops each bit in 16-cycle windows whose first cycle resets both
integrators, and ends on the ideal code while the fine DAC holds code 213.

## Sign-off

The project's sign-off is the machine's `signoff` command, which this project
needs and does not contain. `signoff run signoff/readout.toml` runs every bench
at the corners of the locked limits and judges each figure. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on signoff/pending.

## Running

On a fresh machine of this kind, from the project's root:

    bash .ci/run      # installs what is missing, builds, runs the tests and the sign-off
    make typ          # the whole circuit at the typical corner, with its figures

Other targets: `make netlist` (xschem netlists into build/xschem/), `make rtl`
(the canceller for d_cosim), `make logic` (canceller testbench in Icarus),
`make check` (tests of the measurement scripts), `make review` (the design
review's runs).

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
| tb/ | the canceller's testbench |
| bench/ | ngspice decks, one for each figure, and their measurement scripts |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurement scripts and their cases |
| doc/ | design review, design notes |
