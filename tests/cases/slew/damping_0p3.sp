* both amplifiers replaced by loops of damping 0.3 slewing at 40 V/us
bideal ideal_inverting 0 v = 2 * v(cm) - v(in)
xinv_case ideal_inverting out_inverting second_order current=40u cap=1p unity=20meg damping=0.3
xfol_case lift out_follower second_order current=40u cap=1p unity=20meg damping=0.3
