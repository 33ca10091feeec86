# Error of our delay and slew tables against the kit's, drawn by snaq plots

set terminal svg size 800,500 font 'Helvetica,12' noenhanced background rgb 'white'
set output output_file
set datafile separator ','
set datafile columnheaders

set title sprintf("Error against the kit's tables at the %s corner\nfurthest cell %s", corner, furthest)
set xlabel 'signed error, 100 * (own - kit) / kit (%)'
set ylabel 'entries per 0.5 % bin'
set key top left box opaque
set grid ytics
set xzeroaxis
set style fill transparent solid 0.45 border
set yrange [0:*]

# Headroom above the tallest bin for the key
set offsets 0, 0, graph 0.25, 0

# Bins of one kind, each box from its low edge to its high edge
count_of(kind) = strcol("kind") eq kind ? column("count") : NaN

centre = '(column("low_pct") + column("high_pct")) / 2'
width = 'column("high_pct") - column("low_pct")'
plot data using (@centre):(count_of("delay")):(@width) with boxes linecolor rgb '#1f5fa8' title delay_key, \
     data using (@centre):(count_of("slew")):(@width) with boxes linecolor rgb '#d0641c' title slew_key
