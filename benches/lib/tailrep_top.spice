* tailrep_top.spice -- lib/stage.spice's replica of the tail MT (see there) for the decks that
* build the OTA at the top level as xota (stab, model/ota, model/offset); not part of the IP.
eopsrg opsrg 0 xota.ibf 0 1
eopsrd opsrd 0 xota.tail 0 1
xopsrep opsrd opsrg 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=12
