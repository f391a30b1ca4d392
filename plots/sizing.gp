# Total resistance against the design frequency

load "plots/style.gp"
set tmargin at screen 0.87
set bmargin at screen 0.11
set lmargin at screen 0.10
set rmargin at screen 0.90
set logscale y
set logscale y2
set xrange [0:22]
set xtics 2
set yrange [300:5000]
set y2range [1:1e4]
set ytics ("300" 300, "500" 500, "1000" 1000, "2000" 2000, "5000" 5000) nomirror
set y2tics nomirror
set format y2 "%g"
set xlabel "Design frequency w0/2pi (kHz)" offset 0, 0.5
set ylabel "R_TOT = R1 + R2 + R3 (kohm)"
set y2label "Op-amp gain beta"

# Chosen point
set arrow 1 from chosen_w0, graph 0 to chosen_w0, graph 1 nohead ls 9 lw 1
set label 1 sprintf("chosen: w0/2pi = %.2f kHz\nR_TOT = %.1f kohm, beta = %.2f", chosen_w0, chosen_rtot, chosen_beta) \
    at chosen_w0 - 0.4, chosen_rtot*2.2 right font ",9" textcolor rgb "#c00000"
set key at graph 0.98, graph 0.97 right top font ",9"
plot data using 1:3 with lines ls 1 title "R_TOT (left axis)", \
     data using 1:7 axes x1y2 with lines ls 4 dt 2 title "beta (right axis)", \
     "+" using (chosen_w0):(chosen_rtot) every ::0::0 with points pt 7 ps 1.5 lc rgb "#c00000" notitle
