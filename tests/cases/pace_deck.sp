pace test deck: a rises at 10 ns and falls at 50 ns, b rises 5 ns after a, c never changes

Va in_a 0 pwl(0 0 10n 0 10.3n {vdd} 50n {vdd}
+ 50.3n 0)
Vb in_b 0 pwl(0 0 15n 0 15.3n {vdd})
Vc in_c 0 pwl(0 {vdd} 1u {vdd})
Vsupply vdd 0 pwl(0 0 100n 1.8)

.end
