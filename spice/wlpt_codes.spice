* WLPT CODE TABLE
* Written by scripts/code_table.tcl (make codes) from the runs of make windows: sweeps/window.toml
* (benches window and window_open, 40 mismatch samples of the healthy cell) and the steps bench,
* each at 25 C and the supply of its block. The healthy cell and the steps run on the extracted
* column; the opens run on schematic columns with the extraction's wiring added. A corner's window
* is the set of codes whose stepped bitline lies above every healthy flip level and below the
* open's flip level.
* 1.62 V
*   tt  healthy flips below 0.511 V (highest of 40 samples), 500 kohm open below 0.751 V, stress 10.9 ns: codes 11 to 13; code 12 leaves 0.640 to 0.641 V
*   ss  healthy flips below 0.494 V (highest of 40 samples), 500 kohm open below 0.733 V, stress 15.2 ns: codes 11 to 14; code 12 leaves 0.636 to 0.637 V
*   ff  healthy flips below 0.538 V (highest of 40 samples), 500 kohm open below 0.781 V, stress 8.2 ns: codes 11 to 13; code 12 leaves 0.641 to 0.643 V
*   sf  healthy flips below 0.608 V (highest of 40 samples), 500 kohm open below 0.811 V, stress 11.5 ns: codes 11 to 13; code 12 leaves 0.679 to 0.681 V
*   fs  healthy flips below 0.425 V (highest of 40 samples), 500 kohm open below 0.698 V, stress 10.6 ns: codes 11 to 14; code 12 leaves 0.606 to 0.607 V
*   every corner: codes 11 to 13; code 12 leaves at least 71 mV to either edge
* 1.80 V
*   tt  healthy flips below 0.574 V (highest of 40 samples), 500 kohm open below 0.883 V, stress 9.1 ns: codes 11 to 14; code 12 leaves 0.774 to 0.776 V
*   ss  healthy flips below 0.547 V (highest of 40 samples), 500 kohm open below 0.867 V, stress 12.3 ns: codes 11 to 15; code 12 leaves 0.780 to 0.782 V
*   ff  healthy flips below 0.601 V (highest of 40 samples), 500 kohm open below 0.903 V, stress 6.9 ns: codes 11 to 14; code 12 leaves 0.766 to 0.768 V
*   sf  healthy flips below 0.686 V (highest of 40 samples), 500 kohm open below 0.915 V, stress 9.4 ns: codes 11 to 13; code 12 leaves 0.805 to 0.807 V
*   fs  healthy flips below 0.464 V (highest of 40 samples), 500 kohm open below 0.833 V, stress 8.8 ns: codes 11 to 15; code 12 leaves 0.739 to 0.741 V
*   every corner: codes 11 to 13; code 12 leaves at least 85 mV to either edge
* 1.98 V
*   tt  healthy flips below 0.624 V (highest of 40 samples), 500 kohm open below 1.001 V, stress 7.9 ns: codes 11 to 15; code 13 leaves 0.814 to 0.816 V
*   ss  healthy flips below 0.601 V (highest of 40 samples), 500 kohm open below 0.988 V, stress 10.4 ns: codes 12 to 16; code 13 leaves 0.827 to 0.829 V
*   ff  healthy flips below 0.652 V (highest of 40 samples), 500 kohm open below 1.003 V, stress 6.1 ns: codes 11 to 14; code 13 leaves 0.799 to 0.801 V
*   sf  healthy flips below 0.740 V (highest of 40 samples), 500 kohm open below 1.007 V, stress 8.3 ns: codes 11 to 14; code 13 leaves 0.837 to 0.839 V
*   fs  healthy flips below 0.522 V (highest of 40 samples), 500 kohm open below 0.962 V, stress 7.6 ns: codes 11 to 16; code 13 leaves 0.784 to 0.786 V
*   every corner: codes 12 to 14; code 13 leaves at least 96 mV to either edge
.param k_1v62=12 k_1v80=12 k_1v98=13

* CODE OF THE SUPPLY IN USE
.param wlpt_code={vdd < 1.71 ? k_1v62 : vdd < 1.89 ? k_1v80 : k_1v98}
