# Model tuning curves at each corner with the transistor points, and the model's error
set terminal pngcairo size 1200,720 font ",9" noenhanced
set output output_file
set multiplot layout 2,3 title "Model against the whole VCO with the core, varactor and bank extracted (model bench)"
set grid
set xrange [0:1.1]
set xlabel "VTUNE (V)"

set ylabel "frequency (GHz)"
set yrange [4.3:5.7]
do for [i=1:words(corner_names)] {
    corner = word(corner_names, i)
    set title corner
    set key top left
    plot for [code=0:3] data_folder."/".corner."_model.dat" index code using 2:3 with lines lw 2 lc code+1 title "code ".code." model", \
         data_folder."/".corner."_points.dat" using 2:3 with points pt 6 ps 1.0 lc "black" title "transistors", \
         4.8 with lines dt 2 lc "gray" notitle, 5.2 with lines dt 2 lc "gray" notitle
}

set title "model less transistors"
set ylabel "frequency error (%)"
set yrange [-1.2:1.2]
set key bottom left
plot for [i=1:words(corner_names)] data_folder."/".word(corner_names, i)."_points.dat" using 2:5 with points pt i+4 title word(corner_names, i), \
     1 with lines dt 2 lc "red" title "limit", -1 with lines dt 2 lc "red" notitle
unset multiplot
