# gnuplot -e "data='build/datasheet'; doc='doc'; corners='tt slow'; pn_1mhz=-127.8; pn_limits='-118 limit'" scripts/datasheet.gp
set terminal png notruecolor size 640,400 font ",9" noenhanced
set grid

set output doc.'/datasheet_tune.png'
set title "VCO core tuning, every band at every corner (extracted core, tune bench)"
set xlabel "vtune (V)"
set ylabel "frequency (MHz)"
set key right bottom opaque
set yrange [650:1100]
set arrow 1 from 0.3, graph 0 to 0.3, graph 1 nohead lc rgb "gray40"
set arrow 2 from 0.85, graph 0 to 0.85, graph 1 nohead lc rgb "gray40"
set arrow 3 from graph 0, first 890 to graph 1, first 890 nohead lc rgb "gray40"
set arrow 4 from graph 0, first 945 to graph 1, first 945 nohead lc rgb "gray40"
plot for [i=1:words(corners)] for [band=0:3] data.'/tune_'.word(corners, i).'.dat' index band \
     using 1:2 with lines lw 1.5 lc i title (band == 0 ? word(corners, i) : "")
unset arrow

set output doc.'/datasheet_lock.png'
set multiplot layout 2,1 title "Lock from enable at tt (extracted core, lock bench)"
set title ""
set ylabel "frequency (MHz)"
set yrange [900:932]
set format x ""
set xlabel ""
set key right top
plot data.'/lock_tt.dat' using 1:2 with linespoints pt 7 ps 0.4 title "mean over each reference period", \
     916.0 with lines dt 2 title "916.0 MHz"
set ylabel "volts"
set xlabel "time from enable (us)"
set format x "%g"
set autoscale y
set key left top horizontal
set offsets 0, 0, graph 0.3, 0
plot data.'/lock_tt_vtune.dat' using 1:2 with lines title "vcp", \
     '' using 1:3 with lines title "vtune"
unset multiplot

set output doc.'/datasheet_phase_noise.png'
set title "VCO phase noise at tt, Leeson estimate and the bench figure (extracted core, phase_noise bench)"
set logscale x
set format x "%.0s%c"
set xlabel "offset (Hz)"
set ylabel "phase noise (dBc/Hz)"
set xrange [1e4:1e8]
set autoscale y
set offsets 0, 0, 0, 0
set key right top
set label 1 sprintf("  %.1f dBc/Hz", pn_1mhz) at 1e6, pn_1mhz point pt 7 ps 1.2 left
do for [i=1:words(pn_limits):2] {
    level = word(pn_limits, i) + 0
    dash = (i == 1 ? 1 : 2)
    set arrow from 0.5e6, level to 2e6, level nohead lw 2 lc rgb "red" dt dash
    set label word(pn_limits, i + 1).' at 1 MHz' at 2.2e6, level left textcolor rgb "red"
}
plot data.'/phase_noise_tt.dat' using 1:2 with lines lw 1.5 title "Leeson estimate"

set output doc.'/datasheet_locked_noise.png'
set title "Phase noise at tt, VCO alone and locked (loop bench)"
unset label
unset arrow
set xrange [1e4:1e7]
set yrange [-170:*]
set key right top
terms = "VCO R2 R3 pump reference divider"
colours = "#1f77b4 #ff7f0e #2ca02c #9467bd #8c564b #17becf"
plot data.'/locked_noise_tt.dat' using 1:2 with lines lw 2 lc rgb "red" title "VCO alone", \
     '' using 1:9 with lines lw 2.5 lc rgb "black" title "locked", \
     for [column=3:8] '' using 1:column with lines lw 1 lc rgb word(colours, column - 2) \
     title word(terms, column - 2)
