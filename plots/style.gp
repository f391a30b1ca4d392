# Plot style

set terminal pngcairo size 800,500 font "DejaVu Sans,10" noenhanced
set output output
set encoding utf8
set grid lc rgb "#dddddd" lw 1
set border lc rgb "#444444"
set key box lc rgb "#bbbbbb" opaque samplen 2.5 spacing 1.1
set style line 1 lc rgb "#1b6ac9" lw 2
set style line 2 lc rgb "#2a9d3a" lw 2
set style line 3 lc rgb "#d1452b" lw 2
set style line 4 lc rgb "#7a4fb0" lw 2
set style line 9 lc rgb "#c00000" lw 1.5 dt 2

# Draw the title and the run once, at the top of the image, and the footer at its bottom
set label 101 title at screen 0.5, 0.965 center font ",12"
set label 102 subtitle at screen 0.5, 0.925 center font ",8.5" textcolor rgb "#555555"
set label 103 footer at screen 0.99, 0.018 right font ",8" textcolor rgb "#777777"
