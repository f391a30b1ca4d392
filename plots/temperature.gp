# -3 dB frequency and noise against temperature

load "plots/style.gp"
set multiplot
set xrange [-45:90]
set xtics -40, 20, 80
set xlabel "Temperature (C)" offset 0, 0.5
set tmargin at screen 0.86
set bmargin at screen 0.11

# -3 dB frequency and its window
set lmargin at screen 0.08
set rmargin at screen 0.48
set yrange [f3db_bottom:f3db_top]
set ylabel "-3 dB frequency (kHz)"
set object 1 rect from graph 0, first 34 to graph 1, first 60 fc rgb "#e6f2e6" fs solid noborder behind
set arrow 1 from graph 0, first 34 to graph 1, first 34 nohead ls 9
set arrow 2 from graph 0, first 60 to graph 1, first 60 nohead ls 9
set label 1 "limits 34 and 60 kHz" at graph 0.03, first 60 offset 0, 0.7 left font ",9" textcolor rgb "#c00000"
set key at graph 0.97, first 54.5 right top Left reverse samplen 2 font ",9" box opaque
plot data using 1:2 with linespoints ls 1 pt 7 ps 0.8 title "low R and C", \
     data using 1:3 with linespoints ls 4 pt 5 ps 0.8 title "nominal R and C", \
     data using 1:4 with linespoints ls 3 pt 9 ps 0.9 title "high R and C"
unset label 101
unset label 102
unset label 103
unset key
unset object 1
unset arrow
unset label

# Noise and its limit
set lmargin at screen 0.57
set rmargin at screen 0.97
set yrange [noise_bottom:noise_top]
set ylabel "Input noise, 100 Hz to 38 kHz (uVrms)"
set arrow 1 from graph 0, first 40 to graph 1, first 40 nohead ls 9
set label 1 "limit 40 uVrms" at graph 0.03, first 40 offset 0, 0.7 left font ",9" textcolor rgb "#c00000"
plot data using 1:5 with linespoints ls 1 pt 7 ps 0.8 notitle, \
     data using 1:6 with linespoints ls 4 pt 5 ps 0.8 notitle, \
     data using 1:7 with linespoints ls 3 pt 9 ps 0.9 notitle
unset multiplot
