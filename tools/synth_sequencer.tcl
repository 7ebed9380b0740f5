# Sequencer to sg13g2_stdcell gates, typical Liberty (run from the project root with yosys -c)

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Scan, clock-gate, hold, antenna and physical-only cells have no place in this netlist.
set dont_use {-dont_use *sdf* -dont_use *lgcp* -dont_use *sighold* -dont_use *antenna* -dont_use *fill*
              -dont_use *decap* -dont_use *dly*}

yosys read_slang rtl/baril_sequencer.sv
yosys hierarchy -check -top baril_sequencer
yosys synth -top baril_sequencer -flatten
yosys opt_clean -purge

# Mapping
yosys read_liberty -lib $liberty
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Constants as tie cells
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr build/sequencer/baril_sequencer.v
