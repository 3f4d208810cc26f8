* Wire load per local net, doubled for the layout sweep
.param cw = 0.30f
