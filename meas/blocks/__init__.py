"""The block runs of the lane model, one block a module (as ip/spice/ keeps one block a file): each
module writes its block's deck, runs it (meas.blocks.common.run_block) and extracts its parameters
(its `measure`); meas.characterise runs them in turn at one corner.

  common   the corner, the decks' shared parts, the runner, the records' readers
  edges    edge responses from a record: the least-squares fit of a fitting pattern
  vref     vref_dac: vref at every code (DC sweep)
  preamp   rx_preamp's static transfer curve (DC sweep)
  slicer   rx_slicer x2: sampling instant and offset
  strobe   strobe_delay: out and outb delays at every code
  write    tx_mux4 + tx_driver into the channel: the write path's edges
  read     the DRAM into the termination and rx_preamp: the read path's edges, the preamp's filter,
           the slicers' kickback
  xtalk    the channel alone: each neighbour's edges at the victim
"""
