set terminal pngcairo size 800,500 font ",11" noenhanced
set output output_file
set title "Start-up at slow_cold (ss, 1.08 V, -40 C), code 0 at 0.1 V (startup bench)\ndrawn core, varactor and bank extracted, nominal run and 30 mismatch samples"
set xlabel "time from the supply edge (ns)"
set ylabel "envelope of v(tp) - v(tn) (Vpp)"

# 90% points for the key
stats data_file index 1 using 1 nooutput prefix "NOMINAL"
stats data_file index 2 using 1 nooutput prefix "SAMPLES"

set xrange [0:30]
set yrange [0:*]
set grid
set key right center box opaque

plot data_file index 0 using 1:3:4 with filledcurves fc rgb "#a0c4e8" fs solid 0.6 noborder \
         title "30 samples, least to largest", \
     data_file index 0 using 1:2 with lines lw 2 lc rgb "#1f4e9a" title "nominal", \
     data_file index 2 using 1:2 with points pt 2 ps 0.9 lc rgb "#c03020" \
         title sprintf("90%% points of the samples, %.1f to %.1f ns", SAMPLES_min, SAMPLES_max), \
     data_file index 1 using 1:2 with points pt 7 ps 1.4 lc rgb "black" \
         title sprintf("90%% point, nominal, %.1f ns", NOMINAL_min)
