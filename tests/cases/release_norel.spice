* Test input of tests/release.test (benches/release_measure.ng, the per-release figures
* of the wave and settle benches). No transistors: every node the script reads is a PWL source
* (times in s, volts), so each figure is known; vdd/2 = 0.6 V.
* rel rises 20 ns -> 21 ns: it crosses 0.6 V at 20.5 ns, and the last stored point below 0.6 V lies
* within one time step (0.1 ns) before that.
* Case norel: rel never rises (the nodes as in settled): m_ok = 0.
Vrel rel 0 0
Vxring_n0 xring.n0 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 0)
Rxring_n0 xring.n0 0 1meg
Vxring_n1 xring.n1 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 1.2)
Rxring_n1 xring.n1 0 1meg
Vxring_n2 xring.n2 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 0)
Rxring_n2 xring.n2 0 1meg
Vxring_n3 xring.n3 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 1.2)
Rxring_n3 xring.n3 0 1meg
Vqb qb 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 0)
Rqb qb 0 1meg
Vqa qa 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 1.2)
Rqa qa 0 1meg
Vxring_n6 xring.n6 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 0)
Rxring_n6 xring.n6 0 1meg
Vxring_n7 xring.n7 0 PWL(0 1.2 21n 1.2 25n 0.8 40n 0.8 80n 1.2)
Rxring_n7 xring.n7 0 1meg
Rrel rel 0 1meg
