xschem zoom_full
xschem print png $sheet_png 1600 950
exit
