# Design notes

## verso_steer_ctrl

Failures met while bringing the controller into the ngspice benches, with their cause and fix.

- **Wide ports through d_cosim.** The Icarus shim of d_cosim keeps one 32-bit word a port, so on[64:0] and the 63-bit selects would be cut or corrupted. The co-simulation shell (rtl/verso_steer_cosim.sv) passes them in slices of at most 32 bits, and the generator of benches/logic_cosim.spice reads the slices from the shell and fails on a wider port.
- **Two Icarus instances in one ngspice.** A second d_cosim instance running Icarus stops with "This VVP simulation has already run and can not be reused", and a copy of libvvp asserts at start-up because ngspice loads it with global symbols. The code source runs on Verilator (vlnggen) instead. Two d_cosim instances with the same `irreversible` number crash ngspice, so the logic uses 1 and the code source 2.
- **Long %vd vectors.** One adc_bridge or dac_bridge instance with a vector of about a hundred or more `%vd(node vss)` entries crashes the ngspice parser. The generator writes one bridge a bit.
- **vlnggen reports success on failure.** The script exits 0 when Verilator stops on a warning. The make rule deletes the old library first and fails when no new one appears. The code source indexes its tables as slices of one vector, because Icarus takes no array parameters and Verilator warns on an index wider than the table.
- **Clock activity in OpenSTA.** With a clock defined on the clk port, OpenSTA gives the flops' clock pins the clock's period even where the VCD shows the clock still, so a run with the clock stopped read 0.43 mW. The power script defines a virtual clock, so every pin takes its activity from the gate-level VCD (3.7 uW with the clock still).
- **Map register in slang.** read_slang rejects an asynchronous-reset process with no else branch, and Icarus cannot assign a whole unpacked array. The map keeps its value with an element-wise else branch.
