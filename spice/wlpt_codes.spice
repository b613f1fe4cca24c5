* WLPT CODE TABLE
* One pulse count k for each screening supply at 25 C. Each code leaves the stepped bitline at the
* middle, in volts, of the window between the level where a healthy cell starts to flip and the
* level where a cell with a 500 kohm pull-up open stops flipping, found at the typical corner:
*   1.62 V: window 0.54 to 0.74 V, middle 0.64 V; k = 15 gives 0.63 V
*   1.80 V: window 0.65 to 0.85 V, middle 0.75 V; k = 15 gives 0.75 V
*   1.98 V: window 0.71 to 0.99 V, middle 0.85 V; k = 15 gives 0.84 V
.param k_1v62=15 k_1v80=15 k_1v98=15

* CODE OF THE SUPPLY IN USE
.param wlpt_code={vdd < 1.71 ? k_1v62 : vdd < 1.89 ? k_1v80 : k_1v98}
