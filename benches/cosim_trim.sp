mulvref trim register under d_cosim with Icarus, two writes read back through dac bridges
* The register is compiled in the control section into the working folder,
* which must be a scratch one (the run's own folder, or the one cosim_trim.sh makes).

.param vlogic=1.8
* Every bit changes at each write (0x155, then 0x2aa)
.param first=341 second=682
.func bit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}

* SCHEDULE
* clk rises at 100 ns and every 400 ns after, rst_n is released at 150 ns
* wdata takes the first code at 200 ns, strobed at the 500 ns edge
* wdata takes the second code at 850 ns, unstrobed at 900 ns, strobed at 1300 ns
* rst_n falls at 1800 ns while clk is high

* INPUTS, 1 KOHM AND 10 NS EDGES
vclk clk_src 0 pwl(0 0 95n 0 105n {vlogic} 295n {vlogic} 305n 0 400n 0) r=0
rclk clk_src clk 1k
vrst rst_n_src 0 pwl(0 0 150n 0 160n {vlogic} 1800n {vlogic} 1810n 0)
rrst rst_n_src rst_n 1k
vwe we_src 0 pwl(0 0 250n 0 260n {vlogic} 650n {vlogic} 660n 0 1100n 0 1110n {vlogic} 1500n {vlogic} 1510n 0)
rwe we_src we 1k

vwdata0 wdata0_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 0)} 850n {vlogic*bit(first, 0)} 860n {vlogic*bit(second, 0)})
vwdata1 wdata1_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 1)} 850n {vlogic*bit(first, 1)} 860n {vlogic*bit(second, 1)})
vwdata2 wdata2_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 2)} 850n {vlogic*bit(first, 2)} 860n {vlogic*bit(second, 2)})
vwdata3 wdata3_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 3)} 850n {vlogic*bit(first, 3)} 860n {vlogic*bit(second, 3)})
vwdata4 wdata4_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 4)} 850n {vlogic*bit(first, 4)} 860n {vlogic*bit(second, 4)})
vwdata5 wdata5_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 5)} 850n {vlogic*bit(first, 5)} 860n {vlogic*bit(second, 5)})
vwdata6 wdata6_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 6)} 850n {vlogic*bit(first, 6)} 860n {vlogic*bit(second, 6)})
vwdata7 wdata7_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 7)} 850n {vlogic*bit(first, 7)} 860n {vlogic*bit(second, 7)})
vwdata8 wdata8_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 8)} 850n {vlogic*bit(first, 8)} 860n {vlogic*bit(second, 8)})
vwdata9 wdata9_src 0 pwl(0 0 200n 0 210n {vlogic*bit(first, 9)} 850n {vlogic*bit(first, 9)} 860n {vlogic*bit(second, 9)})
rwdata0 wdata0_src wdata0 1k
rwdata1 wdata1_src wdata1 1k
rwdata2 wdata2_src wdata2 1k
rwdata3 wdata3_src wdata3 1k
rwdata4 wdata4_src wdata4 1k
rwdata5 wdata5_src wdata5 1k
rwdata6 wdata6_src wdata6 1k
rwdata7 wdata7_src wdata7 1k
rwdata8 wdata8_src wdata8 1k
rwdata9 wdata9_src wdata9 1k

* BRIDGES INTO THE REGISTER
* Equal thresholds keep the 10 ns edges from passing through x, which Verilog
* would take as an extra clock or reset edge.
ain [clk rst_n we wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0]
+ [dclk drst_n dwe dwdata9 dwdata8 dwdata7 dwdata6 dwdata5 dwdata4 dwdata3 dwdata2 dwdata1 dwdata0] logic_in
.model logic_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=1n fall_delay=1n

* REGISTER
* d_cosim takes the ports in their declared order and each vector from its most significant bit.
adut [dclk drst_n dwe dwdata9 dwdata8 dwdata7 dwdata6 dwdata5 dwdata4 dwdata3 dwdata2 dwdata1 dwdata0]
+ [dtrim9 dtrim8 dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] register
.model register d_cosim simulation="ivlng" sim_args=["mulvref_trim.vvp"] delay=1n

* BRIDGES OUT, 10 FF EACH
aout [dtrim9 dtrim8 dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+ [trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=1n t_fall=1n
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f
ctrim6 trim6 0 10f
ctrim7 trim7 0 10f
ctrim8 trim8 0 10f
ctrim9 trim9 0 10f

* CODE READ BACK
bcode code 0 v={(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) +
+ 64*v(trim6) + 128*v(trim7) + 256*v(trim8) + 512*v(trim9)) / vlogic}

.control
set num_threads=1
shell iverilog -g2012 -o mulvref_trim.vvp $ROOT/rtl/mulvref_trim.sv
save v(trim0) v(trim4) v(trim9) v(code)
tran 1n 1900n

* A failed build only warns, and leaves d_cosim running with no ports.
if vecmax(v(code)) < 1
  echo cosim_trim: the register never drove its outputs
  quit 1
end

* BEFORE THE FIRST STROBED EDGE
meas tran code_before_edge find v(code) at=490n

* FIRST WRITE
meas tran code_after_first find v(code) at=800n
meas tran bit0_v_after_first find v(trim0) at=800n
meas tran bit4_v_after_first find v(trim4) at=800n
meas tran bit9_v_after_first find v(trim9) at=800n

* NEW DATA WITHOUT A STROBE
meas tran code_unstrobed find v(code) at=1250n

* SECOND WRITE
meas tran code_after_second find v(code) at=1600n
meas tran bit0_v_after_second find v(trim0) at=1600n
meas tran bit4_v_after_second find v(trim4) at=1600n
meas tran bit9_v_after_second find v(trim9) at=1600n

* RESET WITHOUT A CLOCK EDGE
meas tran code_after_reset find v(code) at=1850n
.endc
.end
