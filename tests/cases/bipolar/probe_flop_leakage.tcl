cell probe_flop corner tt_025C_0v50 leakage {
    {when {!CLK & !D & !Q} watts 1.6e-8} {when {!CLK & !D & Q} watts 1.7e-8}
    {when {!CLK & D & !Q} watts 1.5e-8} {when {!CLK & D & Q} watts 1.6e-8}
    {when {CLK & !D & !Q} watts 1.6e-8} {when {CLK & !D & Q} watts 1.55e-8}
    {when {CLK & D & !Q} watts 1.6e-8} {when {CLK & D & Q} watts 1.55e-8}
}
