yosys -import

set root [file normalize [file join [file dirname [info script]] .. ..]]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set build [file join $root build rtl]
file mkdir $build

# READ
read_liberty -lib $liberty
read_slang [file join $root rtl verso_steer_pkg.sv] [file join $root rtl verso_steer_ctrl.sv] --top verso_steer_ctrl
hierarchy -check -top verso_steer_ctrl

# MAP
# The low-power isolation cells need their own supply rail, so they are kept out.
synth -top verso_steer_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

# REPORT AND WRITE
tee -q -o [file join $build verso_steer_ctrl.stat.txt] stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec [file join $build verso_steer_ctrl.syn.v]

set report [read [open [file join $build verso_steer_ctrl.stat.txt]]]
if {![regexp -line {^\s*(\d+)\s+\S+\s+cells\s*$} $report -> cells]} {
    error "no cell count in the statistics"
}
puts "logic_cells = $cells"
