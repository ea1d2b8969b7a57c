* tx_sst
