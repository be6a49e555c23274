* tailrep.spice -- lib/stage.spice's replica of the tail MT (see there) for a deck that writes
* the bench models out itself with the OTA at xdut.xota (offset); not part of the IP.
eopsrg opsrg 0 xdut.xota.ibf 0 1
eopsrd opsrd 0 xdut.xota.tail 0 1
xopsrep opsrd opsrg 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=12
