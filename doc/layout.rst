Layout of ldo_core
==================

ldo_core (error_amp, deriv_amp, the Miller capacitor Cc, the supply feed-forward capacitor Cff and
the two halves of Cf) is drawn by
layout/ldo_core.py with gdstk. Every transistor, resistor and MIM unit is a PCell of the kit, drawn
through the klayout module one variant at a time and copied into the gdstk library without the
kit's marker and text layers. The script reads the device sizes and the nets from the schematics
in cells/, so the layout cannot drift from them without the script stopping with an error. It
writes build/layout/ldo_core.gds, which is never committed.

.. image:: ldo_core_layout.png

Floorplan
---------

The core is 241.1 um by 177.5 um (42,795 um2, the figure that sign-off reports as
ldo_core.area_um2). As layout/ldo_core.py prints them, error_amp (148.8 um by 86.6 um) sits on
the left and deriv_amp (85.8 um by 67.1 um) on its right. A band of Metal4 bus lines, one for each
net that leaves a block, runs above both, and the four capacitors (236.1 um by 68.0 um together) sit
above the bus, Cff leftmost. error_amp's diode node D1, which Cff drives, has the lowest bus line,
beside VSS and away from GATE, FB and the derivative amplifier's inputs.

Each block is a stack of regions. From the bottom up they are the resistors (r), the NMOS rows (n)
and the PMOS rows (p). Every row of a region sits in its own cell of a tap ladder, a ring of tap
diffusion with a rung between neighbouring rows. The ladder is ptap round the resistors and the
NMOS, and ntap inside one NWell round the PMOS. Every NMOS row lies between two ptap rungs, well
inside the 20 um that LU.b allows. ThickGateOx covers the n and p regions of
a block in one piece and stays off the resistors.

Routing keeps one layer for each direction.

========== ==============================================================================
layer      use
========== ==============================================================================
Metal1     device strips, gate bars, tap ladders; strips run down, gates run up
Metal2     one horizontal track for each net in each row, below the row for source and
           drain, above it for gates
Metal3     one vertical spine for each net of a block, in a channel on the block's right
Metal4     bus lines between the blocks, the capacitors and the ports
Metal5     MIM bottom plates and their leads
TopMetal1  MIM top plates and their leads
========== ==============================================================================

Ports
-----

Every port is a Metal4 bus line that starts at the left edge (x = -3.0 um) and carries its label
there, in the top cell, in the schematic's port order.

========== ========= ========
port       layer     y (um)
========== ========= ========
VIN        Metal4    91.0
VSS        Metal4    89.8
VREF_BUF   Metal4    97.0
FB         Metal4    98.2
GATE       Metal4    100.6
VOUT       Metal4    99.4
CF         Metal4    104.2
IB_EA      Metal4    94.6
IB_DA      Metal4    95.8
EN_VIN     Metal4    92.2
EN_N       Metal4    93.4
========== ========= ========

Matching
--------

error_amp is drawn from a table of rows. Each letter of a row's pattern is one finger of the
device that its legend names, so every device is split into equal single-finger units, and d is a
dummy of its neighbour's size with its gate and both diffusions on the supply. All units face the
same way.

========================= =================== ============================================
devices                   pattern             arrangement
========================= =================== ============================================
XM1, XM2 (input pair)     d ABBAABBAABBA d    common centroid, 6 fingers of 2.5 um each
XM3, XM4, XM10, XM11,     d ECABDDBACE d      interdigitated about one centre, 2 fingers
XM12                                          of 5 um each
XM5, XM6                  d ABBAABBAABBA d    interdigitated, 6 fingers of 5 um each
XM7, XM8, XM9             d ABBCAAB d         common centroid with XM9 at the centre
XM13, XM14                d ABBA d            interdigitated
XM15, XM16                d ABBA d            interdigitated
XM17, XM18                d ABBA d            interdigitated
XM19, XM20                d ABBA d            interdigitated
XMB, XMT, XMBC            d TBTCT d           bias mirror, XMT split round XMB and XMBC
XM6C                      d CCCCCC d          6 fingers between dummies
========================= =================== ============================================

The power-down switches (XMP1 to XMP5), the D1 reset XMRD1, XMBD and the nulling resistor XRZ need
no matching and carry no dummies. EN_N falls at the enable edge, so its spine is the last of
error_amp's channel, beside VSS, and XMRD1's gate track runs above a VSS track at the end of the first
NMOS row, away from D1 and the class-AB node DB.

Cc and both halves of Cf are each four equal square MIM units of 31.6 um (2 by 2, 1.5 pF each), and
Cff four units of 9.15 um (0.125 pF each).
The unit side follows from the schematic's area and MIM_UNITS, so the count can change without
touching the rest of the script. The four bottom plates of a capacitor are joined on Metal5 and
the four top plates on TopMetal1. Each plate of a capacitor has one lead down to the bus. As the
schematic orders them, the top plates are GATE (Cc), CF (Cf) and D1 (Cff), so the bottom plate's
larger capacitance to the substrate falls on CZ, on deriv_amp's low-impedance inputs and on VIN.

deriv_amp
---------

deriv_amp is drawn by one function from a short placement table (device, kind, w, l, ng, row and
column). Each device is one PCell with its own fingers, its region follows from its kind, and its
nets and its routing come from the schematic and the same track and spine scheme, local to that
block. The table's sizes are checked against cells/deriv_amp.spice, and the build stops on any
device that differs or is missing. A new deriv_amp therefore needs only a new table.
Each input runs as the outermost track of its rows, beside its region's supply. In the second NMOS row
the gate track of the IN_UP reset XMRUP lies between VSS and IN_UP; EN_N is static while the part runs.

Verification
------------

The figures below are from the extracted layout (Magic, capacitance only) in the CI run of 4d0f5a6
(`signoff run signoff/reckon_rail_core.toml`), unless a line says otherwise.

============================= ================================================================
check                         result
============================= ================================================================
DRC (kit deck, one thread)    no violation
LVS                           57 devices and 11 ports match
extraction                    1830 fF of wiring capacitance in all, of which 200 fF is on GATE
core_phase_margin             see the table below
============================= ================================================================

Phase margin of the regulation loop (loop.pm_deg) with the extracted core, against a limit of 45
degrees:

======= ============== ==============
corner  iload 100 uA   iload 10 mA
======= ============== ==============
tt      93.35 deg      72.71 deg
slow    92.50 deg      77.09 deg
fast    94.67 deg      75.93 deg
======= ============== ==============

At tt the schematic gives 93.42 and 72.85 degrees (`signoff sim signoff/reckon_rail_core.toml loop
--corner tt --schematic` on 4d0f5a6), so the extracted wiring moves the margin by 0.14 degree or less. The schematics
of error_amp and ldo_core no longer carry their estimated wire capacitors, which the extraction
replaces.

The configuration signoff/reckon_rail_core.toml lists ldo_core alone as a cell. The other blocks
of the loop bench (bias, ref_buffer, pass_device, divider, out_cap, window_comp, load_sink) are
never drawn, so their schematics are included as SPICE in [spice] include. Listed as cells with an
empty layout, they would hold the row to the schematic for good.

Building
--------

``make layout`` runs ``$(PYTHON_EXE) layout/ldo_core.py`` (python3 when PYTHON_EXE is not set) and
installs gdstk for that interpreter if it lacks it. ``make build`` includes it. ``make layout-png``
renders doc/ldo_core_layout.png, a generated file, with layout/plot.py. While drawing,
``signoff extract signoff/reckon_rail_core.toml ldo_core`` matches the layout in seconds and writes
build/extracted/ldo_core.spice. ``signoff run signoff/reckon_rail_core.toml --only drc`` and
``--only lvs`` run the single checks.
