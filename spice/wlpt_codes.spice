* WLPT CODE TABLE
* Written by scripts/code_table.tcl (make codes) from the runs of make windows: sweeps/window.toml
* (benches window and window_open, 40 mismatch samples of the healthy cell) and the steps bench,
* each at 25 C and the supply of its block, schematic. A corner's window is the set of codes
* whose stepped bitline lies above every healthy flip level and below the open's flip level.
* 1.62 V
*   tt  healthy flips below 0.523 V (highest of 40 samples), 500 kohm open below 0.752 V, stress 11.0 ns: codes 10 to 12; code 11 leaves 0.638 to 0.638 V
*   ss  healthy flips below 0.518 V (highest of 40 samples), 500 kohm open below 0.735 V, stress 15.0 ns: codes 10 to 12; code 11 leaves 0.647 to 0.647 V
*   ff  healthy flips below 0.566 V (highest of 40 samples), 500 kohm open below 0.768 V, stress 8.2 ns: codes 10 to 11; code 11 leaves 0.627 to 0.627 V
*   sf  healthy flips below 0.621 V (highest of 40 samples), 500 kohm open below 0.794 V, stress 11.5 ns: codes 10 to 11; code 11 leaves 0.672 to 0.672 V
*   fs  healthy flips below 0.440 V (highest of 40 samples), 500 kohm open below 0.699 V, stress 10.7 ns: codes 10 to 13; code 11 leaves 0.611 to 0.611 V
*   every corner: codes 10 to 11; code 11 leaves at least 50 mV to either edge
* 1.80 V
*   tt  healthy flips below 0.598 V (highest of 40 samples), 500 kohm open below 0.884 V, stress 9.1 ns: codes 10 to 13; code 11 leaves 0.769 to 0.769 V
*   ss  healthy flips below 0.576 V (highest of 40 samples), 500 kohm open below 0.852 V, stress 12.0 ns: codes 11 to 13; code 11 leaves 0.784 to 0.784 V
*   ff  healthy flips below 0.607 V (highest of 40 samples), 500 kohm open below 0.896 V, stress 6.8 ns: codes 10 to 12; code 11 leaves 0.750 to 0.750 V
*   sf  healthy flips below 0.693 V (highest of 40 samples), 500 kohm open below 0.918 V, stress 9.4 ns: codes 10 to 12; code 11 leaves 0.798 to 0.798 V
*   fs  healthy flips below 0.483 V (highest of 40 samples), 500 kohm open below 0.834 V, stress 8.8 ns: codes 10 to 14; code 11 leaves 0.740 to 0.740 V
*   every corner: codes 11 to 12; code 11 leaves at least 68 mV to either edge
* 1.98 V
*   tt  healthy flips below 0.637 V (highest of 40 samples), 500 kohm open below 0.994 V, stress 7.9 ns: codes 10 to 14; code 12 leaves 0.801 to 0.801 V
*   ss  healthy flips below 0.617 V (highest of 40 samples), 500 kohm open below 0.977 V, stress 10.1 ns: codes 11 to 14; code 12 leaves 0.822 to 0.822 V
*   ff  healthy flips below 0.660 V (highest of 40 samples), 500 kohm open below 1.001 V, stress 6.0 ns: codes 10 to 13; code 12 leaves 0.773 to 0.773 V
*   sf  healthy flips below 0.754 V (highest of 40 samples), 500 kohm open below 1.011 V, stress 8.3 ns: codes 10 to 12; code 12 leaves 0.821 to 0.821 V
*   fs  healthy flips below 0.529 V (highest of 40 samples), 500 kohm open below 0.965 V, stress 7.6 ns: codes 10 to 15; code 12 leaves 0.773 to 0.773 V
*   every corner: codes 11 to 12; code 12 leaves at least 67 mV to either edge
.param k_1v62=11 k_1v80=11 k_1v98=12

* CODE OF THE SUPPLY IN USE
.param wlpt_code={vdd < 1.71 ? k_1v62 : vdd < 1.89 ? k_1v80 : k_1v98}
