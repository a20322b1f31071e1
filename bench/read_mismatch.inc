* Stimulus of the read mismatch bench: four words written at VINT 1.49 V, read at 1.49, 1.90 and 1.40 V
.param end_ns=530
vvint vint 0 PWL(0n 1.49 170n 1.49 250n 1.90 340n 1.90 420n 1.40)
vsrc_clk src_clk 0 PWL(0n 0 40n 0 40.2n {vio} 50n {vio} 50.2n 0 60n 0 60.2n {vio} 70n {vio} 70.2n 0 80n 0 80.2n {vio} 90n {vio} 90.2n 0 100n 0 100.2n {vio} 110n {vio} 110.2n 0 120n 0 120.2n {vio} 130n {vio} 130.2n 0 140n 0 140.2n {vio} 150n {vio} 150.2n 0 260n 0 260.2n {vio} 270n {vio} 270.2n 0 280n 0 280.2n {vio} 290n {vio} 290.2n 0 300n 0 300.2n {vio} 310n {vio} 310.2n 0 320n 0 320.2n {vio} 330n {vio} 330.2n 0 440n 0 440.2n {vio} 450n {vio} 450.2n 0 460n 0 460.2n {vio} 470n {vio} 470.2n 0 480n 0 480.2n {vio} 490n {vio} 490.2n 0 500n 0 500.2n {vio} 510n {vio} 510.2n 0)
vsrc_we src_we 0 PWL(0n 0 30n 0 30.2n {vio} 110n {vio} 110.2n 0)
vsrc_a0 src_a0 0 PWL(0n 0 50n 0 50.2n {vio} 70n {vio} 70.2n 0 90n 0 90.2n {vio} 130n {vio} 130.2n 0 270n 0 270.2n {vio} 290n {vio} 290.2n 0 310n 0 310.2n {vio} 430n {vio} 430.2n 0 450n 0 450.2n {vio} 470n {vio} 470.2n 0 490n 0 490.2n {vio})
vsrc_a1 src_a1 0 PWL(0n 0 70n 0 70.2n {vio} 250n {vio} 250.2n 0 290n 0 290.2n {vio} 430n {vio} 430.2n 0 470n 0 470.2n {vio})
vsrc_d0 src_d0 0 PWL(0n 0 30n 0 30.2n {vio} 50n {vio} 50.2n 0 70n 0 70.2n {vio} 90n {vio} 90.2n 0)
vsrc_d1 src_d1 0 PWL(0n 0 50n 0 50.2n {vio} 90n {vio} 90.2n 0)
