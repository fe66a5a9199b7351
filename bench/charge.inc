* charge from a bench capacitor, 10 ns edge through 50 Ohm, and the AC input
* 13 fC at the search's own time whatever the deck's own while a trim search runs
ccharge in charge_plate 100f
vcharge charge_far 0 pwl(0 0 {tstep+search*(search_charge-tstep)} 0 {tstep+search*(search_charge-tstep)+10n}
+ {-(charge + search*(13f - charge))/100f}) ac 1
rcharge charge_far charge_plate 50
