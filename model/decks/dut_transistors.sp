* TRANSISTORS
xibias ibias ibias_mirror
xdut vdda vddl 0 ibias vbase in out sleep_in rst_in analog
