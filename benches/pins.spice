* BENCH SUPPLIES AND BAND CODE
* not part of the macro; the deck sets code and, where it steps the reference supply, reference_step

* SUPPLIES
vvdd vdd 0 {vdd}
vref vref 0 {vdd+reference_step}
xref irefm vref 0 bench_iref
viref irefm iref 0

* BAND CODE
vb2 b2src 0 {vdd*floor(code/4)}
rb2 b2src band2 1k
vb1 b1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1src band1 1k
vb0 b0src 0 {vdd*(code-2*floor(code/2))}
rb0 b0src band0 1k
