* rx_core: polyphase filter and both rf mixers, mirror-symmetric about the signal axis
* ppf outputs come out as test ports for the image-rejection bench
* one bias input for both mixers, so their diodes sit in parallel and only the tails differ

.subckt rx_core inp inn loip loin loqp loqn ifip ifin ifqp ifqn pip pin pqp pqn ibias vcc vee
xppf inp inn pip pin pqp pqn vee ppf
xmixi pip pin loip loin ifip ifin ibias vcc vee rf_mixer
xmixq pqp pqn loqp loqn ifqp ifqn ibias vcc vee rf_mixer
.ends rx_core
