* Test pins parked for the filter benches
* tester level follows the supply, so no pin rises above VDD during the ramp
btestin testin_host 0 v = v(vdd)/2
rtestin testin_host testin 10k
rtsel0 tsel0 vss 10k
rtsel1 tsel1 vss 10k
