# Core layout frame

load "plots/style.gp"
unset key
unset grid

# Map one image pixel to one screen pixel, with room above the cells for their names
label_room = 70.0
pixel_x = (view_right - view_left)/image_width
pixel_y = (view_top - view_bottom)/image_height
set size ratio -1
set lmargin at screen 0.09
set rmargin at screen 0.09 + image_width/800.0
set bmargin at screen 0.09
set tmargin at screen 0.09 + (image_height + label_room/pixel_y)/500.0
set xrange [view_left:view_right]
set yrange [view_bottom:view_top + label_room]
set xlabel "x (um)" offset 0, 0.5
set ylabel "y (um)"
set xtics 100 nomirror out
set ytics 100 nomirror out
set border 3

# Name each cell above its outline
set label 1 sprintf("filter_network\n%.0f x %.0f um", network_width, network_height) \
    at network_left + network_width/2, network_height + 0.6*label_room center font ",9" front
set label 2 sprintf("opamp\n%.0f x %.0f um", opamp_width, opamp_height) \
    at opamp_left + opamp_width/2, opamp_height + label_room/2 center font ",9" front
set label 3 notes at screen 0.68, screen 0.78 left font ",9"
plot image binary filetype=png dx=pixel_x dy=pixel_y origin=(view_left + pixel_x/2, view_bottom + pixel_y/2) \
    with rgbimage notitle
