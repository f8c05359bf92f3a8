set terminal pngcairo size 800,500 font ",11" noenhanced
set output output_file
set title "Differential tank swing against supply at every corner (steady bench)\ndrawn core, varactor and bank extracted"
set xlabel "supply VDD = VDDO (V)"
set ylabel "v(tp) - v(tn) swing (mVpp)"
set xrange [1.07:1.33]
set xtics 1.08,0.06,1.32 format "%.2f"
set yrange [0:3400]
set ytics 0,500,3000
set grid
set key top left maxrows 5 box opaque samplen 3 spacing 1.1 font ",10"
array colours[5] = ["#000000", "#1f4e9a", "#c03020", "#2a8a3a", "#c08000"]

# Floor of the swing_slow row
set arrow from 1.07,600 to 1.33,600 nohead lw 1.5 lc rgb "black" dt 3
set label "swing_slow floor, 600 mVpp" at 1.325,720 right

# Code 0 at 0.1 V solid, code 3 at 1.0 V dashed, one colour a corner
plot for [i=1:words(corner_names)] data_file index (i-1) using 1:2 with linespoints lw 2 pt 7 ps 0.8 \
         lc rgb colours[i] title word(corner_names,i)." code 0, 0.1 V", \
     for [i=1:words(corner_names)] data_file index (i-1) using 1:3 with linespoints lw 2 dt 2 pt 6 ps 0.8 \
         lc rgb colours[i] title word(corner_names,i)." code 3, 1.0 V"
