* ----------------------------------------------------------------------------
* read_instant.spice  Summing-node read instant of every deck
* ----------------------------------------------------------------------------

* End of tracking, before the regeneration pair conducts: this long before
* the latch clock's differential crossing.
.param t_read = 35p
