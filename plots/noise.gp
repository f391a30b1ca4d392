# Input-referred noise density and its integral

load "plots/style.gp"
set tmargin at screen 0.87
set bmargin at screen 0.11
set lmargin at screen 0.09
set rmargin at screen 0.91
set logscale x
set logscale y
set xrange [100:38e3]
set xtics ("100" 100, "300" 300, "1 k" 1e3, "3 k" 3e3, "10 k" 1e4, "38 k" 38e3)
set mxtics 10
set yrange [10:1000]
set y2range [0:50]
set ytics nomirror
set y2tics 0, 5, 50 nomirror
set xlabel "Frequency (Hz)" offset 0, 0.5
set ylabel "Noise density (nV/sqrt(Hz)), solid"
set y2label "Integral from 100 Hz (uVrms), dashed"

# Limit on the integral to 38 kHz
set arrow 1 from 100, second 40 to 38e3, second 40 nohead ls 9 lw 2 dt 1
set label 1 "limit 40 uVrms" at 120, second 41.5 left font ",9" textcolor rgb "#c00000"
set arrow 2 from 100, second 25 to 38e3, second 25 nohead ls 9 lw 1
set label 2 "stretch 25 uVrms" at 120, second 26.5 left font ",9" textcolor rgb "#c00000"
set key at graph 0.02, graph 0.42 left top Left reverse nobox font ",9"
plot data_tt using 1:2 with lines ls 1 title title_tt, \
     data_tt using 1:3 axes x1y2 with lines ls 1 dt 2 notitle, \
     data_slow_cold using 1:2 with lines ls 2 title title_slow_cold, \
     data_slow_cold using 1:3 axes x1y2 with lines ls 2 dt 2 notitle, \
     data_fast_hot using 1:2 with lines ls 3 title title_fast_hot, \
     data_fast_hot using 1:3 axes x1y2 with lines ls 3 dt 2 notitle
