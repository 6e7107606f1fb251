Right-edge pins under the last power strap
==========================================

After the comp fan-out was cut, the controller shrank from 357 to 347 cells
after synthesis, and at 35% core utilisation the die came out 111.06 um
square. The core then ended at x = 109.94 um, inside the last met4 strap of
the grid (109.14 um to 110.74 um). The strap's via stacks down to the met1
rails put met3 pads next to the pins on the right edge, and the detailed
router stopped at 18 met3 spacing markers between VDD and DAC lines such as
``dacp_lo[0]``, with no progress through its stubborn-tile iterations.

Fix
---

``CORE_UTILIZATION`` is now 34 in ``flow/config.mk``. The die is 112.65 um
square and the core ends at 111.32 um, beyond the strap, so its via stacks
stay clear of the edge pins and the route is clean.
The die size follows the cell count, so a later change to the RTL can bring
the strap back to the edge. When the router reports met3 spacing markers on
VDD at the die edge, we move the utilisation by a point and route again.
