* TRIM CLOCK AND SEQUENCE
* trim_clk rises at 5 ns and every 20 ns after. rst_n is released and enable
* raised at 2 ns. The reset and enable synchronisers start the search on the
* third rising edge (45 ns), so the first decision is taken at 65 ns and done
* rises at 165 ns.
vclk clk_emf 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_emf trim_clk 50
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
ven enable 0 pwl(0 0 2n 0 2.1n {vdd})
