# ==============================================================================
# ycal.tcl  Yosys synthesis of ycal to the kit's cells
# ==============================================================================

yosys -import

set liberty $::env(LIBERTY)
set output  $::env(OUTPUT)

# cells left out: scan, clock gate, tristate, delay, decap and fill
set dont_use {sg13g2_sdf* sg13g2_slgcp* sg13g2_dlygate* sg13g2_sighold
              sg13g2_antennanp sg13g2_decap* sg13g2_fill* sg13g2_lgcp* sg13g2_ebufn*
              sg13g2_einvn*}
set excluded {}
foreach cell $dont_use {
    lappend excluded -dont_use $cell
}

# ------------------------------------------------------------------------------
# Read and map
# ------------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang $::env(RTL)
hierarchy -check -top ycal
synth -top ycal -flatten

dfflibmap -liberty $liberty {*}$excluded
abc -liberty $liberty {*}$excluded
opt_clean -purge

# ------------------------------------------------------------------------------
# Constants and port buffers
# ------------------------------------------------------------------------------
# Constants become tie cells, and a port driven by another port or a constant
# gets a buffer, so every SPICE port is a net of its own.
setundef -zero
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert -noinit
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
