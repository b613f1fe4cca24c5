* WLPT CODE TABLE
* Written by scripts/code_table.tcl (make codes) from the runs of make windows: sweeps/window.toml
* (benches window and window_open, 40 mismatch samples of the healthy cell) and the steps bench,
* each at 25 C and the supply of its block. The healthy cell and the steps run on the extracted
* column; the opens run on schematic columns with the extraction's wiring added. A corner's window
* is the set of codes whose stepped bitline lies above every healthy flip level and below the
* open's flip level.
* 1.62 V
*   tt  healthy flips below 0.514 V (highest of 40 samples), 500 kohm open below 0.750 V, stress 11.0 ns: codes 11 to 13; code 12 leaves 0.633 to 0.635 V
*   ss  healthy flips below 0.495 V (highest of 40 samples), 500 kohm open below 0.733 V, stress 15.4 ns: codes 11 to 13; code 12 leaves 0.630 to 0.631 V
*   ff  healthy flips below 0.534 V (highest of 40 samples), 500 kohm open below 0.766 V, stress 8.2 ns: codes 11 to 13; code 12 leaves 0.633 to 0.635 V
*   sf  healthy flips below 0.614 V (highest of 40 samples), 500 kohm open below 0.791 V, stress 11.7 ns: codes 11 to 12; code 12 leaves 0.672 to 0.674 V
*   fs  healthy flips below 0.416 V (highest of 40 samples), 500 kohm open below 0.698 V, stress 10.6 ns: codes 11 to 14; code 12 leaves 0.599 to 0.601 V
*   every corner: codes 11 to 12; code 12 leaves at least 58 mV to either edge
* 1.80 V
*   tt  healthy flips below 0.571 V (highest of 40 samples), 500 kohm open below 0.882 V, stress 9.1 ns: codes 11 to 14; code 12 leaves 0.766 to 0.768 V
*   ss  healthy flips below 0.543 V (highest of 40 samples), 500 kohm open below 0.867 V, stress 12.3 ns: codes 11 to 15; code 12 leaves 0.773 to 0.775 V
*   ff  healthy flips below 0.587 V (highest of 40 samples), 500 kohm open below 0.893 V, stress 6.9 ns: codes 11 to 14; code 12 leaves 0.758 to 0.760 V
*   sf  healthy flips below 0.674 V (highest of 40 samples), 500 kohm open below 0.915 V, stress 9.5 ns: codes 11 to 13; code 12 leaves 0.798 to 0.800 V
*   fs  healthy flips below 0.464 V (highest of 40 samples), 500 kohm open below 0.833 V, stress 8.7 ns: codes 11 to 15; code 12 leaves 0.731 to 0.733 V
*   every corner: codes 11 to 13; code 12 leaves at least 92 mV to either edge
* 1.98 V
*   tt  healthy flips below 0.615 V (highest of 40 samples), 500 kohm open below 0.990 V, stress 7.9 ns: codes 11 to 15; code 13 leaves 0.806 to 0.808 V
*   ss  healthy flips below 0.592 V (highest of 40 samples), 500 kohm open below 0.988 V, stress 10.4 ns: codes 11 to 16; code 13 leaves 0.820 to 0.821 V
*   ff  healthy flips below 0.637 V (highest of 40 samples), 500 kohm open below 1.003 V, stress 6.1 ns: codes 11 to 15; code 13 leaves 0.790 to 0.793 V
*   sf  healthy flips below 0.723 V (highest of 40 samples), 500 kohm open below 1.007 V, stress 8.3 ns: codes 11 to 14; code 13 leaves 0.829 to 0.831 V
*   fs  healthy flips below 0.498 V (highest of 40 samples), 500 kohm open below 0.961 V, stress 7.7 ns: codes 11 to 16; code 13 leaves 0.776 to 0.778 V
*   every corner: codes 11 to 14; code 13 leaves at least 105 mV to either edge
.param k_1v62=12 k_1v80=12 k_1v98=13

* CODE OF THE SUPPLY IN USE
.param wlpt_code={vdd < 1.71 ? k_1v62 : vdd < 1.89 ? k_1v80 : k_1v98}
