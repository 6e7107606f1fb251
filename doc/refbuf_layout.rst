Reference core layout
=====================

The reference core (``refbuf``) is the only drawn part of guelder-sar. It
holds the bias, the three unity-gain OTAs and their MIM decaps, and it is
drawn by one Magic Tcl script, ``layout/refbuf.tcl``. ``make layout`` runs it
in batch with the kit's magicrc and writes ``build/layout/refbuf.gds``, and
``make layout_picture`` draws the picture below from that GDS.

.. image:: refbuf_layout.png
   :width: 80%

The picture hides M5 and the MIM contacts so that the plates and devices
below them show.

Floorplan
---------

The three decap arrays are stacked: the 900 mV array on top, the 600 mV array
in the middle row and the 300 mV array at the bottom. Each OTA sits in a
column along the east edge, beside its own array, and its output is strapped
into the array's M4 on that side. The DAC connects along the east edge. The
bias (the res_high_po string and the diode devices) sits west of the 600 mV
array, between the two large arrays and away from the DAC, and its three gate
lines run east in M2 below the middle row.

The core is 705 x 583 um, 0.411 mm2 by the LVS figure ``refbuf.area_um2``.
The plan estimated 0.19 mm2. Most of the difference is the outer two arrays
of 130 units each, which hold the worst-code ripple under continuous
conversion together with the buffers' gm (failure notes "Worst-case ripple
at ff_hot" and "References droop under continuous conversion"). The rest is
the OTA column (about 90 um wide) and the middle row, whose 14 units leave
room west of them for the bias. The three OTAs fill most of the column's
height: the 300 mV one from y = 5 to 168 um, the 600 mV one from 240 to
403 um and the 900 mV one from 420 to 517 um. The pbias_vcm and nbias lines
enter the column in the gaps between them.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vrefp, vcm, vrefn
     - M4, 20 um straps
     - east edge
   * - ref900, ref600, ref300
     - M4, 1.5 um stubs
     - east edge, beside each OTA
   * - vdd
     - M5
     - north edge, and the whole OTA column
   * - vss
     - M5
     - over the arrays and the bias, labelled on the west edge

Decaps
------

Each unit is 30 x 30 um of capm with 30 x 30 um of cap2m stacked on it, on a
32 um pitch. The units are painted, not taken from the kit's MIM generator,
because the generator puts a bottom-plate contact beside every plate. In each
array one M4 sheet is the reference (the middle plate) and the M3 and M5
sheets are vss, so both outer plates sit at ground. M3 is tied up to M5 only
along each array's west edge, through an M4 island whose via3 is 4 um from
the nearest cap2m (cap2m.11 asks for 1.34 um).

.. list-table::
   :header-rows: 1

   * - Reference
     - Units
     - Array
     - Capacitance (schematic, tt)
   * - vrefp (900 mV)
     - 130
     - 19 x 7, three units of the west column empty
     - 477 pF
   * - vcm (600 mV)
     - 14
     - 7 x 2
     - 51 pF
   * - vrefn (300 mV)
     - 130
     - 19 x 7, three units of the west column empty
     - 477 pF

OTAs and bias
-------------

Every device is a strip from the kit's generator: one diffusion, fingers in
pairs that share a drain stripe, and a dummy finger at each end whose gate,
drain and source all sit on the strip's source net. Each net leaves the strip
on an M2 bar and lands on a vertical M3 bus beside the OTA. Input pairs and
mirrors alternate their finger pairs ABBA. The NMOS of an OTA share a p-tap
ring and the PMOS an n-well with an n-tap ring, and a tap row runs between
stacked strips so that no diffusion is more than 15 um from a tap (LU.2,
LU.3).

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Drawn as
   * - ota_p pair, each side
     - 2000 / 1
     - 80 fingers of 25 um in four strips, ABBA
   * - ota_p mirror, each side
     - 400 / 1
     - 16 fingers of 25 um, ABBA
   * - ota_p tail
     - 290 / 1
     - 116 fingers of 2.5 um in three strips
   * - ota_n pair, each side
     - 1600 / 0.5
     - 64 fingers of 25 um in two strips, ABBA
   * - ota_n mirror, each side
     - 80 / 1
     - 8 fingers of 10 um, ABBA
   * - ota_n tail
     - 340 / 1
     - 136 fingers of 2.5 um in four strips
   * - bias diodes and sinks
     - as the schematic
     - 2.5 um fingers, one strip each

The tails keep the 2.5 um fingers of the bias diodes, because wider fingers
move the mirror ratio (see the failure note "Tail finger width in the drawn
core"). The tails therefore hold 368 of the 964 extracted MOS devices.

Reference route
---------------

Extraction is capacitance only, so the resistance from each array to its port
is counted here by hand in squares of M4 (56 mOhm a square at its maximum,
47 typical). The worst point is the array's far west column.

.. list-table::
   :header-rows: 1

   * - Path
     - Sheet to strap
     - Strap (20 x 90 um)
     - Total
     - Resistance
   * - vrefp, vrefn
     - 610 / 226 um = 2.7 sq, plus 0.8 sq spreading into the strap
     - 4.5 sq
     - 8.0 sq
     - 0.45 Ohm
   * - vcm
     - 226 / 66 um = 3.4 sq, plus 0.4 sq spreading
     - 4.5 sq
     - 8.3 sq
     - 0.47 Ohm

Every path stays under the 2 Ohm budget. The estimated route from the core to
the DAC (10 Ohm and 60 fF on each reference) is part of the DAC's netlist,
at the reference inputs of ``cells/cdac.spice``, and the stability testbench
adds the same route by hand.

Device counts
-------------

Magic extracts one device a gate stripe.

.. list-table::
   :header-rows: 1

   * - Device
     - Extracted
   * - nfet_01v8
     - 154
   * - nfet_01v8_lvt
     - 200
   * - pfet_01v8
     - 256
   * - pfet_01v8_lvt
     - 354
   * - cap_mim_m3_1, cap_mim_m3_2
     - 274 each
   * - res_high_po_0p69
     - 4

Of the 964 MOS devices, 53 are dummies, which LVS drops and the extracted
netlist keeps (they carry no current). Every bench that holds the extracted
core simulates all of them.

Verification
------------

``signoff run signoff/refbuf.toml`` judges the core alone on its extracted
netlist. The run that produced the figures below passed every check.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (the kit's KLayout deck and Magic's full rules)
     - no violation
   * - LVS (Magic and netgen)
     - 572 devices and 8 ports match, after parallel devices merge
   * - Extraction
     - capacitance only, 51.4 pF of wiring capacitance in all
   * - stability_900, stability_600, stability_300
     - phase margins of at least 90.5, 89.7 and 91.7 deg over tt, ss_cold
       and ff_hot (limit 60)
   * - Fault ``tests/faults/decap_series.patch``
     - caught by LVS

The phase margins at each corner, in degrees, are:

.. list-table::
   :header-rows: 1

   * - Buffer
     - tt
     - ss_cold
     - ff_hot
   * - 900 mV (ota_n)
     - 90.6
     - 90.8
     - 90.5
   * - 600 mV (ota_p)
     - 90.2
     - 90.5
     - 89.7
   * - 300 mV (ota_p)
     - 91.7
     - 91.7
     - 91.9

The schematic gives margins within 0.3 deg of these at tt.

The fault strap lands the 900 mV reference on M5 instead of M4 and cuts that
array's M5 from vss, which puts capm and cap2m in series through a floating
M4 (about a quarter of the capacitance). LVS reports the floating middle
plate as a net that the schematic does not have.

Antennas and density are not checked, and no wire resistance is extracted.
