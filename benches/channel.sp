KAZEL channel differential insertion loss at 1 GHz
* ==============================================================================
* channel.sp               Package channel loss, 100 ohm mixed-mode ports
* ==============================================================================

.include ../channel/channel.sp

* Mixed-mode port 1
vp  sp  0   dc 0 ac  0.5
vn  sn  0   dc 0 ac -0.5
rsp sp  inp 50
rsn sn  inn 50

xchannel inp inn outp outn 0 channel

* Port 2
rlp outp 0 50
rln outn 0 50

.control
ac lin 1 1g 1g
let loss_db = -db(2 * (v(outp) - v(outn)))
print loss_db
.endc

.end
