* Capacitor values of the switch-charge case
* C1 solved 140.000 fF, built 140.000 fF
* CS1 solved 4400.000 fF, built 4400.000 fF
* CO1 solved 4300.000 fF, built 4300.000 fF
* C3 solved 13000.000 fF, built 13000.000 fF
