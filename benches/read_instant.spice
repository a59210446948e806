* ----------------------------------------------------------------------------
* read_instant.spice  Summing-node read instant of every deck
* ----------------------------------------------------------------------------

* Every summing-node figure is read this long before the latch clock's
* differential crossing. With the clock buffer's own edges the regeneration
* pair already adds 5% at ss by 45 ps before the crossing.
.param t_read = 50p
