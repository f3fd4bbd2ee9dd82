* The next stage on each output pair: 20 kohm differential and 2 pF a side.
Rli ioutp ioutn 20k
Rlq qoutp qoutn 20k
Cip ioutp 0 2p
Cin ioutn 0 2p
Cqp qoutp 0 2p
Cqn qoutn 0 2p
