* Testbench sources with their impedances

* signal input: 2 kOhm per side, 5 pF at the pin
.subckt bench_input sourcep sourcen pinp pinn
rp sourcep pinp 2k
rn sourcen pinn 2k
cp pinp 0 5p
cn pinn 0 5p
.ends

* reference: 1.4 V and 0.4 V through 100 Ohm per line, 50 pF at the pin
.subckt bench_reference refp refn
vp sourcep 0 1.4
vn sourcen 0 0.4
rp sourcep refp 100
rn sourcen refn 100
cp refp 0 50p
cn refn 0 50p
.ends

* bias current: 2 uA from the supply into the pin, 10 MOhm and 2 pF at the source
.subckt bench_ibias supply pin
iref supply pin 2u
rout pin 0 10meg
cout pin 0 2p
.ends

* clock: 50 Ohm with 1 ns edges, rising at t = 0, high for the first half period
.subckt bench_clock pin high=1.8 period=976.5625n
vclk source 0 pulse(0 {high} 0 1n 1n {period/2-1n} {period})
rclk source pin 50
.ends
