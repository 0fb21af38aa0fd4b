OTA core layout
===============

The front-end OTA (cell ``ota``) is drawn by one Magic script,
``layout/ota.tcl``, from the kit's transistor and MIM generators. ``make core``
runs it in batch and writes ``build/layout/ota.gds``. The cell is 96.5 um wide
and 289 um tall (27899 um2) and holds the folded-cascode core, its bias
branch, the switched-capacitor CMFB, the CDS and autozero switches, and the
four MIM capacitors (CCP, CCN, CSP, CSN).

.. image:: ota_layout.png

The figure is drawn by ``$PYTHON_EXE doc/plots/ota_layout.py`` (KLayout in
batch) from the ``build/layout/ota.gds`` of ``make core`` on this revision.

Floorplan
---------

The cell is built around a vertical routing channel on its centre line. Every
net has one Metal4 spine in the channel. Devices stand in rows to the left and
right of the channel, and each row reaches the spines through horizontal
Metal3 tracks laid over its own source, drain and gate contacts. Via2 lands
only where a contact belongs to the track's net, and Via3 joins a track to its
spine. No other routing is drawn.

From the bottom, the NMOS region holds the bias diodes and mirrors (MICG,
MNCG, MB2C, MB2, MB3, MREF), the tail (MTAIL), the input pair, the cascodes
M1C/M2C, the sinks M9/M10 and cascodes M7/M8, and the NMOS switches. The PMOS
region above it holds the PMOS switches, the cascodes M5/M6, the folding
sources MPXP/MPXN and MPFP/MPFN, and the PMOS bias (MPBC, MPB, MPCG, MB1,
MB4). The MIMs sit at the top, the 14 um CMFB pair CCN/CCP on vctl under the
28 um switched pair CSN/CSP, with their bottom plates (Metal5) and top
plates (TopMetal1 through a TopVia1 pad) taken to their spines through Via4.

Every device's total width, length and finger count is held in one table at
the top of the script. The rows, the number of strips per device and the
order of the spines are derived from that table, so a resize of the schematic
only needs the table to be changed. A device longer than 34 um is split into
several generator instances, which the LVS merges as parallel devices.

Matching
--------

The input pair M1/M2 is drawn as a common centroid in one row. Each side of
the channel holds half of each device in the finger order A BB AA BB ... B on
a shared diffusion, with the tail on every second contact, and the right side
is the mirror image of the left. A separate dummy finger at each end of each
half has its gate, source and drain tied to the tap bar above.

The matched pairs M1C/M2C, M5/M6, M7/M8, M9/M10, MPFP/MPFN and MPXP/MPXN, the
switch pairs and the MIM pairs are placed as mirror images about the channel,
with equal track heights on both sides.

Each CDS switch (MAZ1N, MAZ1P, MAZ2N, MAZ2P) shares its input contact with an
off twin of the same size (MNZ1N, MNZ1P, MNZ2N, MNZ2P, gate on vssa or vdda)
whose drain is the other output. Switch and twin have two fingers each, drawn
as one strip of four fingers with the input on the outer contacts and in the
middle. The contact columns of a switch couple
about 5 fF from its input to its output, and the twin gives the input the
same coupling to the opposite output, so the output swing puts no net
charge on the input while it floats in phase 2. The extraction gives inn
8.43 fF to outn and 8.37 fF to outp, and inp 8.03 fF to outn and 7.95 fF to
outp. A single device is split into two
halves, one on each side. Outside the input pair, the outer contacts of a
strip with an even finger count are sources.

Guard rings
-----------

The NMOS region is enclosed by a p+ substrate ring, and the PMOS region lies
in one n-well enclosed by an n+ ring. Each ring has a tap bar between every
two rows, so no diffusion is more than one row from a tap. The rings are tied
to the vssa and vdda spines through a via stack on each bar. All NMOS bodies
are on vssa and all PMOS bodies on vdda, as in the schematic.

Ports
-----

Every port is labelled on its Metal4 spine at the spine's top end, in the top
cell.

======  ==========================================
Port    Function
======  ==========================================
inp     non-inverting input
inn     inverting input
outp    positive output
outn    negative output
vcm     output common-mode reference
iref    bias current input (diode MREF)
az      autozero switch, NMOS gates
azb     autozero switch, PMOS gates
p1      phase 1, NMOS switch gates
p1b     phase 1, PMOS switch gates
p2      phase 2, NMOS switch gates
p2b     phase 2, PMOS switch gates
vdda    analog supply, n-well ring
vssa    analog ground, substrate ring
======  ==========================================

Verification
------------

The configuration ``signoff/ota.toml`` checks the drawn cell against
``build/xschem/ota.spice``. The results below are from
``signoff run signoff/ota.toml --only drc,lvs,pex`` and ``--only faults`` on
the layout of ``make core``.

=======  ==============================================================
Check    Result
=======  ==============================================================
DRC      no errors in the kit's KLayout deck (antenna and density rules
         not run)
LVS      match, after parallel fingers are merged and the shorted input
         pair dummies are dropped
PEX      2106 fF of wiring capacitance in total
Faults   the planted fault is caught by LVS
=======  ==============================================================

The planted fault ``tests/faults/centroid_gate_row.patch`` puts the Via2 of
the inn fingers on the inp gate row, and LVS finds on inp a gate that the
schematic has on inn.

In ``signoff/ota.toml`` the gain row is simulated on the extracted cell
alone (``bench/ota_core_dc.spice``), fed by an ideal 20 uA into its bias
diode and an ideal vcm at half the supply, which are the values that the
bias and vcm_ref cells deliver. The readout's own ``ota_dc`` runs the same
steps (``bench/common/ota_steps.spice``) with those cells in place. The gain
row asks for at least 55 dB. At ss_hot the cell alone gives 62.8 dB and
0.271 V of swing (``signoff sim signoff/ota.toml ota_dc --corner ss_hot``).
With the CDS switches at their present size, ``signoff run signoff/ota.toml``
gives 62.81 to 68.58 dB over the four corners.

Simulated netlist
-----------------

Magic extracts every drawn finger as a transistor of its own, 737 in all
against the 50 of the schematic. The benches therefore simulate
``build/extracted/ota_merged.spice``, which ``make extracted`` writes from
signoff's extraction (``build/extracted/ota.spice``) with
``layout/merge_fingers.tcl``. The targets ``test``, ``corners``, ``lvs`` and
``pex`` build it first. Fingers of the same model, length, finger width and
nets (drain and source either way round) become one device, with w, ng, ad,
as, pd and ps summed. Every wiring capacitor, the port order and the net names
are kept. A dummy has its drain and source on one net, so it can only be
merged with other dummies, and the four input pair dummies become one device.
The ``extracted`` key of the ota cell names this file in ``signoff/ota.toml``
and ``signoff/readout.toml``, and signoff accepts it only if it matches the
schematic and holds at least half of Magic's wiring capacitance. The merged
netlist (51 devices) holds all 2106 fF.

The table compares the netlists, before the CDS switches' twins were added, in ``signoff sim -j 1 signoff/ota.toml ota_dc
--corner tt`` (Magic's netlist with ``-D merged=``, the schematic with
``--schematic``) and in ``signoff sim -j 1 signoff/readout.toml fe_signal
--corner tt`` (Magic's netlist named as the ota's ``extracted`` for that run).
CPU time is the user time of the whole command.

===========  ===========  =========  =========  ==============  =================
Netlist      Transistors  Gain (dB)  Swing (V)  ota_dc CPU (s)  fe_signal CPU (s)
===========  ===========  =========  =========  ==============  =================
schematic    42           65.918     0.370      14              not run
Magic's      725          65.919     0.35889    169             705
merged       43           65.919     0.35881    21              167
===========  ===========  =========  =========  ==============  =================

The fe_signal figures moved little with the merge (hd2_db -59.23 and -59.0,
cm_even_mv 0.088 and 0.070).

Note that ``signoff extract`` copies the netlist that is simulated, so the
Makefile runs it with ``-D merged=`` to have Magic's own written. A merged
netlist that was left from an older layout still passes as long as its devices
and capacitance agree, which is why it depends on the GDS in the Makefile.

Notes
-----

The kit's transistor generator with joined gates draws its gate Metal2 stripe
0.105 um from the source and drain Metal2 pads, which fails M2.b. The source
and drain vias are therefore drawn at reduced coverage, which leaves 0.21 um.

Dummies whose gate was on vssa and whose source and drain were on the
adjacent drain were kept by the LVS as extra devices. They are now separate
instances with every terminal on vssa.
