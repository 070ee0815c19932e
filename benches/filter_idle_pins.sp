* Test pins parked for the filter benches
vtestin testin_host 0 {vdd/2}
rtestin testin_host testin 10k
rtsel0 tsel0 vss 10k
rtsel1 tsel1 vss 10k
