# Band edges at typical, slow_cold and fast_cold; data from the bands bench, one file a corner
set terminal pngcairo size 640,360 font ",10" noenhanced
set output output_file
set title "Bands from 0.1 to 1.0 V, drawn blocks extracted (bands bench)"
set xlabel "band code"
set ylabel "frequency (GHz)"
set xrange [-0.5:3.5]
set xtics 0,1,3
set grid
set key top left
set arrow from -0.5,4.8 to 3.5,4.8 nohead dt 2
set arrow from -0.5,5.2 to 3.5,5.2 nohead dt 2
plot for [i=1:words(corner_files)] word(corner_files,i) using 1:2:3 with yerrorbars lw 2 title word(corner_names,i)
