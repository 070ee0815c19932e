* Capacitor values of the switch-charge case
* C4 solved 3000.000 fF, built 3000.000 fF
* CS2 solved 1500.000 fF, built 1500.000 fF
* CO2 solved 4300.000 fF, built 4300.000 fF
* C5 solved 4400.000 fF, built 4400.000 fF
* C6 solved 140.000 fF, built 140.000 fF
