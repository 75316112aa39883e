# dll_ctrl at CK = 600 MHz
current_design dll_ctrl

set clk_period 1.667
set div4_period [expr {4 * $clk_period}]

# Clocks
create_clock -name ck -period $clk_period [get_ports ck]
create_clock -name ck_out -period $clk_period [get_ports ck_out]

# The logic clock is the divider register's output. The register port's master
# is clocked from the clk_div4 port, so the port carries a clock of its own.
create_generated_clock -name clk_div4 -source [get_ports ck] -divide_by 4 \
  [get_pins -of_objects [get_nets clk_div4] -filter "direction == output"]
create_generated_clock -name clk_div4_port -source [get_ports ck] -divide_by 4 \
  [get_ports clk_div4]

# Jitter of the received CK in lock
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Detector decision, retimed on the falling edge of the received clock
set_input_delay -clock ck -clock_fall -max 0.40 [get_ports {dec dec_fall}]
set_input_delay -clock ck -clock_fall -min 0.05 [get_ports {dec dec_fall}]

# Sampler outputs resolve just after the rising edge
set_input_delay -clock ck -max 0.40 [get_ports {q[*]}]
set_input_delay -clock ck -min 0.00 [get_ports {q[*]}]

# Register port
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_div4_port -max [expr {0.2 * $div4_period}] $register_inputs
set_input_delay -clock clk_div4_port -min 0.10 $register_inputs
set_output_delay -clock clk_div4_port -max [expr {0.2 * $div4_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_div4_port -min 0.00 [get_ports {reg_rdata[*]}]

# Modes and status change at most once a logic cycle
set status_outputs [get_ports {meas lock cal_fail}]
set_output_delay -clock clk_div4 -max [expr {0.5 * $div4_period}] $status_outputs
set_output_delay -clock clk_div4 -min 0.00 $status_outputs

# Analog enables, one CK cycle. sa_en also follows meas, which changes on clk_div4.
set enable_outputs [get_ports {rx_en bias_en line_en pd_en sa_en}]
set_output_delay -clock ck -max 0.00 [get_ports {rx_en bias_en line_en pd_en}]
set_output_delay -clock ck -min 0.00 $enable_outputs
set_output_delay -clock clk_div4 -max 0.00 -add_delay [get_ports sa_en]

# New codes must reach the interpolator before the next rising tap edge reaches
# the mixer, about half a period after the falling edge of ck_out less the tap
# spacing and the mixer delay. We allow 0.6 ns from the ck_out port.
set code_outputs [get_ports {band[*] se[*] so[*] w[*]}]
set_output_delay -clock ck_out -clock_fall -max [expr {$clk_period - 0.60}] $code_outputs
set_output_delay -clock ck_out -clock_fall -min 0.00 $code_outputs

# The duty aligner's code is retimed on the rising edge of ck_out, while the
# aligner's capacitors are discharged, and must settle before ck_out falls.
set_output_delay -clock ck_out -max [expr {$clk_period / 2 - 0.30}] [get_ports {duty[*]}]
set_output_delay -clock ck_out -min 0.00 [get_ports {duty[*]}]

# Reset and standby are asynchronous and enter through synchronisers. We bound
# their wires to one CK period and drop the hold check, because the synchroniser
# absorbs the arrival. Standby also opens the analog enables directly on wake.
set asynchronous_inputs [get_ports {rst_n standby}]
set_input_delay -clock ck 0.00 $asynchronous_inputs
set_max_delay -ignore_clock_latency $clk_period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Windows between the logic's clocks
# The logic loads each register below on one phase of the divider only, which
# gives these paths more than the timer's nearest edges (dll_ctrl testbenches,
# Code timing). The deserialiser loads the decision word one CK cycle and the
# sampler readings two CK cycles before clk_div4 rises, and each holds for four
# cycles, so hold is taken against their next load.
set word_registers [get_cells {deserialiser.word*}]
set sample_registers [get_cells {deserialiser.samples*}]
set launch_registers [get_cells {retimer.launch_*}]
set band_copy [get_cells {retimer.code_band*}]
set_multicycle_path -setup -start 2 -from $sample_registers -to [get_clocks clk_div4]
set_multicycle_path -hold -start 3 -from $sample_registers -to [get_clocks clk_div4]
set_multicycle_path -hold -start 3 -from $word_registers -to [get_clocks clk_div4]

# The launch register takes the codes only on the falling CK edge after clk_div4
# rises: one and a half CK cycles after the word, two and a half after the
# entries made on the falling clk_div4 edge.
set_multicycle_path -setup -end 2 -from $word_registers -to $launch_registers
set_multicycle_path -hold -end 1 -from $word_registers -to $launch_registers
set_multicycle_path -setup -end 3 -fall_from [get_clocks clk_div4] -to $launch_registers
set_multicycle_path -hold -end 2 -fall_from [get_clocks clk_div4] -to $launch_registers

# The band's CK copy is taken on the CK edge at which clk_div4 rises, four CK
# cycles after the band register.
set_multicycle_path -setup -end 4 -rise_from [get_clocks clk_div4] -to $band_copy
set_multicycle_path -hold -end 3 -rise_from [get_clocks clk_div4] -to $band_copy

# The duty tracker takes the sequencer's tracking and lock states through
# two-register synchronisers on CK, so the paths into their first stages are not
# timed.
set_false_path -setup -from [get_clocks clk_div4] -to [get_cells {aligner.track_sync* aligner.locked_sync*}]

# The sleep request reaches the CK registers only through the divider's phase
# zero, which comes two CK cycles after the clk_div4 edge that sets it, so the
# request gets three CK cycles.
set sleep_register [get_cells {control.sleep*}]
set_multicycle_path -setup -end 3 -from $sleep_register -to [get_clocks ck]
set_multicycle_path -hold -end 2 -from $sleep_register -to [get_clocks ck]

# The divider is held at zero while reset_n is low, so clk_div4 first rises two
# CK cycles after the release, and its last edge before the release came with
# the reset, at least two CK cycles earlier.
set reset_register [get_cells {reset_sync.reset_n*}]
set_multicycle_path -setup -start 2 -from $reset_register -to [get_clocks clk_div4]
set_multicycle_path -hold -start 3 -from $reset_register -to [get_clocks clk_div4]

# The phase of ck_out to CK is set by the loop, so the code crossing into the
# ck_out retimer is asynchronous for the timer. In lock the falling edge of
# ck_out comes 33 to 865 ps after the CK edge, and the launch stage changes the
# codes on the falling edge of CK, half a period later. The next ck_out falling
# edge is then at least 867 ps after launch. We bound the data path to 0.6 ns,
# which leaves the rest for the deeper CK tree, and drop the hold check, because
# the codes change only after the latest ck_out edge has passed.
set_max_delay -ignore_clock_latency 0.60 -from [get_clocks ck] -to [get_clocks ck_out]
set_false_path -hold -from [get_clocks ck] -to [get_clocks ck_out]

# Reset release into the falling-edge CK registers (the launch register and its
# enable) and into the retiming register loads the values that they already hold
# (the divider and the codes are at their reset values too), so one CK period
# bounds it.
set falling_registers [get_cells {retimer.launch_* divider.launch*}]
set_multicycle_path -setup -end 2 -from $reset_register -to $falling_registers
set_multicycle_path -hold -end 1 -from $reset_register -to $falling_registers
set_max_delay -ignore_clock_latency $clk_period -from $reset_register -to [get_clocks ck_out]
