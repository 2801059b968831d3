* TRIM CLOCK AND SEQUENCE
* trim_clk rises at 0.5 ns and every 20 ns after. rst_n is released and enable
* raised at 0.1 ns, so the reset and enable synchronisers start the search on
* the third rising edge (40.5 ns), the first decision is taken at 60.5 ns and
* done rises at 160.7 ns. The analog side settles from t = 0 in about 25 ns,
* well before the first evaluation at 50.5 ns.
vclk clk_emf 0 pulse(0 {vdd} 0.5n 100p 100p 9.9n 20n)
rclk clk_emf trim_clk 50
vrst rst_n 0 pwl(0 0 0.1n 0 0.2n {vdd})
ven enable 0 pwl(0 0 0.1n 0 0.2n {vdd})
