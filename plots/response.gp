# Filter magnitude response

load "plots/style.gp"
set tmargin at screen 0.87
set bmargin at screen 0.11
set lmargin at screen 0.09
set rmargin at screen 0.97
set logscale x
set xrange [1e3:1e7]
set yrange [-110:10]
set format x "%.0s %c"
set xtics ("1 k" 1e3, "10 k" 1e4, "100 k" 1e5, "300 k" 3e5, "1 M" 1e6, "10 M" 1e7)
set mxtics 10
set ytics 10
set xlabel "Frequency (Hz)" offset 0, 0.5
set ylabel "Gain relative to DC (dB)"

# Limits: the -3 dB window and the stopband
set object 1 rect from 34e3, graph 0 to 60e3, graph 1 fc rgb "#e6f2e6" fs solid noborder behind
set arrow 1 from 1e3, -3 to 1e7, -3 nohead ls 9 lw 1
set label 1 "-3 dB within 34 to 60 kHz" at 62e3, 5 left font ",9" textcolor rgb "#2a7a2a"
set arrow 2 from 300e3, -45 to 300e3, 10 nohead ls 9 lw 2 dt 1
set arrow 3 from 300e3, -45 to 1e7, -45 nohead ls 9 lw 2 dt 1
set label 2 "at least 45 dB down\nfrom 300 kHz to 10 MHz" at 330e3, -22 left font ",9" textcolor rgb "#c00000"
set key at graph 0.02, graph 0.04 left bottom Left reverse nobox font ",9"
plot data_tt using 1:2 with lines ls 1 title title_tt, \
     data_slow_cold using 1:2 with lines ls 2 title title_slow_cold, \
     data_fast_hot using 1:2 with lines ls 3 title title_fast_hot
