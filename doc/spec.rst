Specification
=============

The library holds complex static CMOS gates for the IHP SG13G2 kit (ihp-sg13g2), drawn in the template of sg13g2_stdcell so that they abut the kit's cells in any order and flip. Every cell is built with sg13_lv_nmos and sg13_lv_pmos at 1.2 V.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - style
   * - aoi32_1
     - !(A1*A2*A3 + B1*B2)
     - sp
   * - oai32_1
     - !((A1+A2+A3)*(B1+B2))
     - sp
   * - aoi222_1
     - !(A1*A2 + B1*B2 + C1*C2)
     - sp
   * - br5oi_1
     - !(A*B + A*E*D + C*D + C*E*B)
     - bridge
   * - aoi32_2, oai221_1, aoi33_1, oai33_1, nand5_1
     - as named
     - sp
   * - sp5oi_1
     - the function of br5oi_1
     - sp
   * - bd5oi_1
     - the function of br5oi_1
     - bdd

The first four route in the client's block before any other cell is drawn.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - supply
     - temperature
   * - typ
     - mos_tt
     - 1.20 V
     - 25 °C
   * - slow
     - mos_ss
     - 1.08 V
     - 125 °C

Characterisation
----------------

Liberty is built from our own ngspice runs on the netlist that ``signoff extract`` writes, with the kit's models of each corner. The tables use the kit's grid, so that our cells and the kit's are read alike.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - input slews (20 to 80 %)
     - 18.6, 96.6, 174, 329.4, 640.8, 1263 and 2507.4 ps
   * - output loads
     - 1, 23.4, 39, 64.8, 108, 180 and 300 fF
   * - delay thresholds
     - 50 % of the input and 50 % of the output
   * - slew thresholds
     - 20 and 80 %, slew_derate_from_library 1
   * - input waveform
     - a straight ramp from rail to rail, lasting the slew divided by 0.6
   * - side inputs
     - for delays and slews, the sensitizing state with the largest delay at each grid point, among those slowest at three probe points, with that state's own slew; for internal power, every sensitizing state
   * - Verilog delays
     - read from the typ Liberty at 96.6 ps and 23.4 fF

The static noise margins of an input are VIL - VOL and VOH - VIH, taken from a DC sweep of that input in every sensitizing state of the others. VIL is the lowest and VIH the highest input voltage at which the gain reaches -1, because a transfer curve that dips and recovers has more than two such points.

Transistors
-----------

A _1 cell uses the kit's _1 widths in every position, 0.74 µm for sg13_lv_nmos and 1.12 µm for sg13_lv_pmos, with L = 0.13 µm. A _2 cell has every device as two parallel devices of the same width.

Template
--------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - height
     - 3.78 µm, 9 horizontal tracks of 0.42 µm
   * - site
     - CoreSite, 0.48 µm; the width is a whole number of sites
   * - rails
     - Metal1, 0.44 µm wide, centred on y = 0 (VSS) and y = 3.78 µm (VDD), full width
   * - taps
     - an Activ strip under each rail, contacted to it: p+ (in pSD) under VSS, n+ (in NWell) under VDD
   * - NWell
     - y = 1.75 to 4.17 µm, 0.24 µm beyond both sides
   * - NMOS diffusion
     - y = 0.61 to 1.35 µm
   * - PMOS diffusion
     - y = 2.13 to 3.25 µm, in pSD from y = 1.76 to 3.60 µm, 0.07 µm beyond both sides
   * - outline
     - prBoundary from (0, 0) to (width, 3.78 µm)
   * - pins
     - Metal1 drawing, pin and text layers on every signal and supply pin
   * - Metal2 tracks
     - vertical, at x = k × 0.48 µm from the cell origin
   * - pin rows
     - diffusion contacts and their Metal1 stay below y = 0.935 µm in the NMOS and above y = 2.425 µm in the PMOS

Layer numbers are those of the kit's layer properties file, and rule values those of the kit's DRC rule data.

Limits
------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - judged by
   * - on-grid access points of every signal pin
     - at least 2
     - the project's pin-access counter, on every cell in ``make test``
   * - static noise margin of any input of any cell, at both corners
     - at least 30 % of the supply
     - the ``noise`` bench, through ``signoff run``
   * - Liberty delays and slews against a fresh ngspice run
     - within 5 % or 2 ps
     - ``signoff run``
   * - the failing-path cuts' estimate of the rank-1 window, each output edge's gain and next-stage term, against ngspice
     - within 35 % of the simulated figure plus 3 ps
     - ``block peakfind``, in ``make``

An access point is a crossing of a Metal2 track and a horizontal track at which the Metal1 enclosure of the technology LEF's default Via1, in either orientation, lies wholly inside the pin's Metal1.

Sign-off also holds every cell to zero errors in the kit's DRC alone, abutted and in a routed block, to LVS against a schematic that is never derived from the layout, to its Verilog model after extraction at both corners, to a LEF true to the layout, and to committed views equal to rebuilt ones. No cell may equal a kit cell.
