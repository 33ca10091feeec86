# Closed-form delay estimate against simulation, drawn by snaq plots

set terminal svg size 800,640 font 'Helvetica,12' noenhanced background rgb 'white'
set output output_file
set datafile separator ','
set datafile columnheaders

# Common range for both axes, so that y = x is the diagonal
stats data using "simulated_pct" name "simulated" nooutput
stats data using "estimate_pct" name "estimate" nooutput
low = floor(simulated_min < estimate_min ? simulated_min : estimate_min) - 1
high = ceil(simulated_max > estimate_max ? simulated_max : estimate_max) + 1
low = low > 0 ? 0 : low
set xrange [low:high]
set yrange [low:high]
set size ratio -1

# Caption in two lines, split after its first sentence
split = strstrt(caption, '. ')
first_line = split > 0 ? caption[1:split] : caption
second_line = split > 0 ? caption[split + 2:] : ''
set bmargin 7
set label 1 first_line at screen 0.5, screen 0.06 center font 'Helvetica,10'
set label 2 second_line at screen 0.5, screen 0.03 center font 'Helvetica,10'

set title sprintf('Equation 4 estimate against simulation, %s, centre of the index', state)
set xlabel 'simulated delay increase, 100 * (aged - fresh) / fresh (%)'
set ylabel 'closed-form estimate (%)'
set key top left box opaque
set grid

edge_of(table) = strcol("table") eq table ? column("estimate_pct") : NaN

plot data using "simulated_pct":(edge_of("cell_rise")) with points pointtype 7 pointsize 0.7 \
       linecolor rgb '#1f5fa8' title 'output rise', \
     data using "simulated_pct":(edge_of("cell_fall")) with points pointtype 5 pointsize 0.6 \
       linecolor rgb '#d0641c' title 'output fall', \
     x with lines dashtype 2 linecolor rgb '#505050' title 'y = x'
