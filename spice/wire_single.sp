* Wire load per local net
.param cw = 0.15f
