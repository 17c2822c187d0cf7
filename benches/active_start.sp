* floe-bridge bench start in the active mode
* Both handover latches start active, where the rectifier's periods set them above the supply-ready level.
* A bench's sources cannot set them, since a half left passive holds its input at VOUT through its switch
* and the nMOS pair then holds the opposite input low. The including deck defines supply, the level held
* on VOUT, and names the core xcore.
.ic v(xcore.en_p)={supply} v(xcore.en_n)={supply}
