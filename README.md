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

RESULTS_TABLE

Figures marked schematic come from transistor-level simulation of the xschem
netlists with junction areas and estimated wire loads. No block is drawn yet,
so no figure comes from an extracted layout, and the behavioural model is not
built yet. Every row that is not met is on signoff/pending with its reason.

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
