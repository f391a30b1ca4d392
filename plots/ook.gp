# OOK waveforms

load "plots/style.gp"
ms(t) = t*1e3

# Put IN, FILT and THR in the upper part and WAKE in a band below them
span = (signal_high - signal_low)/0.56
low = signal_low - 0.30*span
wake_span = vdd/0.18
set yrange [low:low + span]
set y2range [-0.04*wake_span:0.96*wake_span]
set ytics ceil(signal_low*20)/20.0, 0.05, signal_high format "%.2f" nomirror
unset y2tics
set ylabel "IN, FILT, THR (V)"
set lmargin at screen 0.09
set rmargin at screen 0.97
set multiplot

# Overview: preamble, dense and sparse records. IN is drawn in the zoom alone, because its
# edges in the overview take the picture past its size limit; its key entry stays here.
set tmargin at screen 0.85
set bmargin at screen 0.56
set xrange [0:20]
set xlabel "Time (ms)" offset 0, 0.6
set object 1 rect from 0, graph 0 to 6.4, graph 1 fc rgb "#f0f0f0" fs solid noborder behind
set object 2 rect from 16.4, graph 0 to 20, graph 1 fc rgb "#f0f0f0" fs solid noborder behind
set object 3 rect from zoom_start, graph 0 to zoom_end, graph 1 fs empty border lc rgb "#777777" dt 3
set label 1 "preamble 1010" at 3.2, graph 0.93 center font ",9"
set label 2 "dense 11110" at 11.4, graph 0.93 center font ",9"
set label 3 "sparse 10000" at 18.2, graph 0.93 center font ",9"
set key at screen 0.5, screen 0.88 center center horizontal maxrows 1 samplen 1.5 width -2 font ",9" nobox
plot data using (ms($1)):(NaN) with lines ls 4 lw 1 title "IN (source)", \
     data using (ms($1)):3 with lines ls 1 lw 1 title "FILT", \
     data using (ms($1)):4 with lines ls 3 title "THR", \
     data using (ms($1)):5 axes x1y2 with lines ls 2 lw 1 title sprintf("WAKE (0 to %.2f V)", vdd)
unset label 101
unset label 102
unset label 103
unset key

# Zoom: the end of the dense record into the sparse one
unset object 1
unset object 2
unset object 3
unset label 1
unset label 2
unset label 3
set tmargin at screen 0.44
set bmargin at screen 0.11
set xrange [zoom_start:zoom_end]
set arrow 1 from 16.4, graph 0 to 16.4, graph 1 nohead lc rgb "#777777" dt 3
set label 1 "dense 11110" at 16.38, graph 0.93 right font ",9"
set label 2 "sparse 10000" at 16.42, graph 0.93 left font ",9"
plot data using (ms($1)):2 with lines ls 4 title "IN (source)", \
     data using (ms($1)):3 with lines ls 1 title "FILT", \
     data using (ms($1)):4 with lines ls 3 title "THR", \
     data using (ms($1)):5 axes x1y2 with lines ls 2 title "WAKE"
unset multiplot
