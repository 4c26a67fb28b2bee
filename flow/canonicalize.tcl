# Access latch's reset onto the latch's own reset pin
#
# The front end gives the access latch an enable of open OR NOT rst_n and a data of rst_n,
# and without a latch-with-reset in the platform's map that becomes a plain latch. When
# reset then rises while the latch is closed, its data rises before its enable falls,
# and the access level can rise while CLK is high. Here the latch becomes a latch with an
# active-low reset, open on open_latch, with its data tied high, which is the same
# function; flow/cells_latch.v maps it onto the kit's sg13g2_dlhrq_1.

# find the one latch that drives acc, once wires that are one net are merged
yosys opt_clean
yosys select -set acc_latch w:acc {%ci*:+$buf[A,Y]:+$dlatch[Q]} {t:$dlatch} %i
yosys select -assert-count 1 @acc_latch

# check that its enable and data are the two reset multiplexers
foreach port {EN D} {
    yosys select -assert-count 1 @acc_latch "%ci1:+\$dlatch\[$port\]" {%ci1:+$mux[Y]} {t:$mux} %i \
        {%ci1:+$mux[S]} w:rst_n %i
}

# name the cell, which the connect command needs
set listing $::env(OBJECTS_DIR)/acc_latch.txt
yosys select -write $listing @acc_latch
set file [open $listing]
lassign [split [string trim [read $file]] /] module cell
close $file
puts "canonicalize: access latch $cell in $module gets an active-low reset"

# make it a latch with reset, open on open_latch, data high
yosys chtype -set {$adlatch} @acc_latch
yosys setparam -set ARST_POLARITY 1'0 -set ARST_VALUE 1'0 @acc_latch
yosys cd $module
yosys connect -port $cell EN open_latch
yosys connect -port $cell ARST rst_n
yosys connect -port $cell D 1'1
yosys cd
