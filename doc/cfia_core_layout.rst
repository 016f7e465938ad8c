Drawn CFIA core
===============

The CFIA core is drawn by a klayout.db script from the kit's PCells (sg13_lv_pmos,
sg13_lv_nmos and rppd), with the devices and sizes of the cfia_core schematic. The cell
measures 133.4 um by 73.4 um (9786 um2). ``make layout`` writes the GDS into build/, and
``make doc/cfia_core.png`` plots it.

.. image:: cfia_core.png

Arrangement
-----------

The input pair (xmi1, xmi2) and the feedback pair (xmf1, xmf2) form a cross-coupled quad.
xmi1 and xmi2 sit on one diagonal and xmf1 and xmf2 on the other, so both pairs share the
quad's centre. Each of the four devices is one PCell of 16 fingers and sits in its own
n-well, which a tap row along its source bus ties to its source, as the schematic's bulk
connection requires. The twelve tail units form one row above the quad in the order
ti tf ti tf ti tf tf ti tf ti tf ti, so both tails are centred on the quad's axis. They
share one n-well and one tap row on VDD.

CH_in is placed on the left of the quad and CH_fb on the right, as its mirror image. Each
chopper is a column of four transmission gates with the NMOS outside, next to a substrate
tap column, and the PMOS inside, in an n-well with a VDD tap column.

The gain network is one row of 44 rppd units (2 um by 9.4 um) below the quad. The 19-unit
strings from OUTP to FBP and from OUTN to FBN alternate unit by unit, the two units of R1
sit at the centre of the row with CMS between them, and two dummies at each end have both
ends on VSS.

Device wiring is on Metal1, series links and chopper gate stubs on Metal2, vertical runs on
Metal3 and buses on Metal4.

Ports
-----

Every port is labelled in the top cell on the metal that carries it.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - VDD
     - Metal1
     - tail tap row
   * - VSS
     - Metal1
     - substrate tap row under the resistors
   * - INP, INN
     - Metal3
     - CH_in input lines
   * - OUTP, OUTN
     - Metal1
     - outer end of each 19-unit string
   * - FBP, FBN
     - Metal4
     - feedback buses over the resistor row
   * - CMS
     - Metal1
     - link between the two R1 units
   * - XP, XN
     - Metal3
     - pair drain lines
   * - VBT
     - Metal1
     - gate contact at the left end of the tail row
   * - CK, CKB
     - Metal4
     - clock buses above the tails

Results
-------

``signoff run signoff/cfia_core.toml`` judges the drawn core alone. The divider ratio row
takes OUTP minus OUTN over FBP minus FBN from the extracted core, with the choppers held
and the outputs driven 180 mV apart.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, kit KLayout deck
     - no violation (density and antenna rules not run)
   * - LVS
     - 72 devices and 14 ports match
   * - divider ratio (V/V, 19.9 to 20.1)
     - 20.000 at tt, slow_cold, slow_hot and fast_cold (extracted)

Limits of this cut
------------------

The quad is common-centroid by whole devices, not by fingers, because each pair device is
a single PCell.

Simulated netlist
-----------------

Magic extracts every finger as a device of its own: 104 MOS, 44 rppd and 489 wiring
capacitors. The taimag configuration simulates that netlist with its parallel fingers
merged. ``make layout`` runs ``signoff extract`` and then python/taimag/extraction.py, which
joins MOS fingers that share gate, bulk and the pair of drain and source nets into one
device with m set to the finger count and the mean junction area and perimeter of each
side, and drops the four dummy resistors whose terminals all lie on VSS. The result,
build/layout/cfia_core.spice, holds 22 MOS, 40 rppd and every wiring capacitor. m copies of
a device are its fingers in parallel, and the kit scales the mismatch sigma of a device
with m, so one draw carries the spread of the fingers' mean. signoff requires that this
netlist match the schematic and hold at least half of Magic's capacitance. The core's own
configuration keeps Magic's netlist for its divider row.

The merge cuts the device loads of every bench that holds the core. A 25-clock copy of the
modulator bench at tt took 138.5 s of transient analysis with Magic's netlist and 107.9 s
with the merged one and cfia_amp's parallel units written as m (see the note Simulation
time).
