* rx_core: polyphase filter and both rf mixers, mirror-symmetric about the signal axis
* ppf outputs come out as test ports for the image-rejection bench

.subckt rx_core inp inn loip loin loqp loqn ifip ifin ifqp ifqn pip pin pqp pqn ibi ibq vcc vee
xppf inp inn pip pin pqp pqn vee ppf
xmixi pip pin loip loin ifip ifin ibi vcc vee rf_mixer
xmixq pqp pqn loqp loqn ifqp ifqn ibq vcc vee rf_mixer
.ends rx_core
