# Start-up of the tank from the 1 mV seed, code 0 at 0.1 V; data from the startup bench
set terminal pngcairo size 640,360 font ",10" noenhanced
set output output_file
set title "Start-up in code 0 at 0.1 V, drawn blocks extracted (startup bench)"
set xlabel "time (ns)"
set ylabel "v(tp) - v(tn) (V)"
set xrange [0:30]
set yrange [-1.4:1.4]
set grid
set key top right
plot typical_file using ($1*1e9):($2-$3) every 2 with lines lw 1 title "typical, 1.2 V, 27 C", \
     slow_file using ($1*1e9):($2-$3) every 2 with lines lw 1 title "slow, 1.08 V, -40 C"
