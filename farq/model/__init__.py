"""Phase-domain model of the loop: linear gain, cycle-by-cycle loop and block characterisation."""
