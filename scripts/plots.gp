# gnuplot -e "data='build/plots'" scripts/plots.gp
set terminal pngcairo size 720,440 font ",10"
set grid

set output 'doc/lock_tt.png'
set multiplot layout 2,1 title "Lock from enable at tt (extracted core, lock bench)"
set ylabel "frequency (MHz)"
set yrange [900:932]
set format x ""
plot data.'/lock_tt.dat' using 1:2 with linespoints pt 7 ps 0.4 title "mean over each reference period", \
     916.0 with lines dt 2 title "916.0 MHz"
set ylabel "volts"
set xlabel "time from enable (us)"
set format x "%g"
set autoscale y
plot data.'/lock_tt_vtune.dat' using 1:2 with lines title "vcp", \
     '' using 1:3 with lines title "vtune"
unset multiplot

set output 'doc/tune_tt.png'
set title "VCO core tuning at tt, loaded by the prescaler (extracted core, tune bench)"
set xlabel "vtune (V)"
set ylabel "frequency (MHz)"
set key left top
set arrow from 0.3, graph 0 to 0.3, graph 1 nohead dt 2
set arrow from 0.85, graph 0 to 0.85, graph 1 nohead dt 2
set object rectangle from graph 0, first 890 to graph 1, first 945 fillstyle transparent solid 0.1 noborder
plot for [band=0:3] data.'/tune_tt.dat' index band using 1:2 with linespoints pt 7 ps 0.5 title sprintf("band %d", band)
