* mim units, one instance each so that every unit takes its own mismatch draw
.subckt unit1 T B
xc T B cap_cmim w=1.29u l=1.29u
.ends unit1

.subckt unit2 T B
x1 T B unit1
x2 T B unit1
.ends unit2

.subckt unit4 T B
x1 T B unit2
x2 T B unit2
.ends unit4

.subckt unit8 T B
x1 T B unit4
x2 T B unit4
.ends unit8

.subckt unit16 T B
x1 T B unit8
x2 T B unit8
.ends unit16

.subckt unit32 T B
x1 T B unit16
x2 T B unit16
.ends unit32

* one stage of both chains: signal and replica holds, comparator, sample capacitors
* SIN*/RIN* are the previous followers' outputs, already crossed by the caller.
.subckt stage_core VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC NP NN BIT BITB
xhold_s VDDA VSS SINP SINN SOUTP SOUTN RST VCMH IBS hold
xhold_r VDDA VSS RINP RINN ROUTP ROUTN RST VCMH IBR hold
xcmp VDDA VSS NP NN CMP IBC BIT BITB comparator

* sample capacitors, 32 dac units each so that every bit weight is an exact ratio;
* crossed because every stage inverts
xcs_p NP SOUTN unit32
xcs_n NN SOUTP unit32

* node reset on RSTN, which closes after the comparator's deadline: 3 um takes 400 fF to VCMC in 0.08 ns
xmr_p NP RSTN VCMC VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmr_n NN RSTN VCMC VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* estimated wiring: followers' n-wells and routes, comparator nodes
xw_sp SOUTP VSS cparasitic c=25f
xw_sn SOUTN VSS cparasitic c=25f
xw_rp ROUTP VSS cparasitic c=25f
xw_rn ROUTN VSS cparasitic c=25f
xw_np NP VSS cparasitic c=5f
xw_nn NN VSS cparasitic c=5f
.ends stage_core

* dummy load: a capacitor onto a node that is reset with the stage and floats on its own capacitance
* while the stage holds, so a line sees a full load in reset and a series one in hold, like a DAC line
.subckt dummy_load VSS LINE RST VCMC cd=20f ce=5f
xcd D LINE cap_cmim w={sqrt(cd/1.5e-3)} l={sqrt(cd/1.5e-3)} m=1
xce D VSS cap_cmim w={sqrt(ce/1.5e-3)} l={sqrt(ce/1.5e-3)} m=1
xmr D RST VCMC VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dummy_load

.subckt stage1 VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC BIT BITB
xcore VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC NP NN BIT BITB stage_core

* the replica lines drive no dac here, so each carries a copy of CS onto a node like N
xd_p VSS ROUTP RSTN VCMC dummy_load cd=40f ce=12.5f
xd_n VSS ROUTN RSTN VCMC dummy_load cd=40f ce=12.5f
.ends stage1

.subckt stage2 VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC BIT BITB S21H S21L
xcore VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC NP NN BIT BITB stage_core

* dac: the replica lines crossed like the sample capacitors; bit j has 2^(5-j) units, whose switches
* share one dacbit instance
xbit1 VSS VCMC RSTN NP NN S21H S21L t1a t1b t1c t1d dacbit m=16
xu1a t1a ROUTN unit16
xu1b t1b ROUTP unit16
xu1c t1c ROUTN unit16
xu1d t1d ROUTP unit16
.ends stage2

.subckt stage3 VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC BIT BITB S31H S31L S32H S32L
xcore VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC NP NN BIT BITB stage_core

* dac: the replica lines crossed like the sample capacitors; bit j has 2^(5-j) units, whose switches
* share one dacbit instance
xbit1 VSS VCMC RSTN NP NN S31H S31L t1a t1b t1c t1d dacbit m=16
xu1a t1a ROUTN unit16
xu1b t1b ROUTP unit16
xu1c t1c ROUTN unit16
xu1d t1d ROUTP unit16
xbit2 VSS VCMC RSTN NP NN S32H S32L t2a t2b t2c t2d dacbit m=8
xu2a t2a ROUTN unit8
xu2b t2b ROUTP unit8
xu2c t2c ROUTN unit8
xu2d t2d ROUTP unit8

* the signal lines make up the dac lines' extra load, full in reset and in series in hold
xd_p VSS SOUTP RSTN VCMC dummy_load cd=20f ce=4f
xd_n VSS SOUTN RSTN VCMC dummy_load cd=20f ce=4f
.ends stage3

.subckt stage4 VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC BIT BITB S41H S41L S42H S42L S43H S43L
xcore VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC NP NN BIT BITB stage_core

* dac: the replica lines crossed like the sample capacitors; bit j has 2^(5-j) units, whose switches
* share one dacbit instance
xbit1 VSS VCMC RSTN NP NN S41H S41L t1a t1b t1c t1d dacbit m=16
xu1a t1a ROUTN unit16
xu1b t1b ROUTP unit16
xu1c t1c ROUTN unit16
xu1d t1d ROUTP unit16
xbit2 VSS VCMC RSTN NP NN S42H S42L t2a t2b t2c t2d dacbit m=8
xu2a t2a ROUTN unit8
xu2b t2b ROUTP unit8
xu2c t2c ROUTN unit8
xu2d t2d ROUTP unit8
xbit3 VSS VCMC RSTN NP NN S43H S43L t3a t3b t3c t3d dacbit m=4
xu3a t3a ROUTN unit4
xu3b t3b ROUTP unit4
xu3c t3c ROUTN unit4
xu3d t3d ROUTP unit4

* the signal lines make up the dac lines' extra load, full in reset and in series in hold
xd_p VSS SOUTP RSTN VCMC dummy_load cd=30f ce=9.5f
xd_n VSS SOUTN RSTN VCMC dummy_load cd=30f ce=9.5f
.ends stage4

.subckt stage5 VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC BIT BITB S51H S51L S52H S52L S53H S53L S54H S54L
xcore VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC NP NN BIT BITB stage_core

* dac: the replica lines crossed like the sample capacitors; bit j has 2^(5-j) units, whose switches
* share one dacbit instance
xbit1 VSS VCMC RSTN NP NN S51H S51L t1a t1b t1c t1d dacbit m=16
xu1a t1a ROUTN unit16
xu1b t1b ROUTP unit16
xu1c t1c ROUTN unit16
xu1d t1d ROUTP unit16
xbit2 VSS VCMC RSTN NP NN S52H S52L t2a t2b t2c t2d dacbit m=8
xu2a t2a ROUTN unit8
xu2b t2b ROUTP unit8
xu2c t2c ROUTN unit8
xu2d t2d ROUTP unit8
xbit3 VSS VCMC RSTN NP NN S53H S53L t3a t3b t3c t3d dacbit m=4
xu3a t3a ROUTN unit4
xu3b t3b ROUTP unit4
xu3c t3c ROUTN unit4
xu3d t3d ROUTP unit4
xbit4 VSS VCMC RSTN NP NN S54H S54L t4a t4b t4c t4d dacbit m=2
xu4a t4a ROUTN unit2
xu4b t4b ROUTP unit2
xu4c t4c ROUTN unit2
xu4d t4d ROUTP unit2

* the signal lines make up the dac lines' extra load, full in reset and in series in hold
xd_p VSS SOUTP RSTN VCMC dummy_load cd=35f ce=12.5f
xd_n VSS SOUTN RSTN VCMC dummy_load cd=35f ce=12.5f
.ends stage5

.subckt stage6 VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC BIT BITB S61H S61L S62H S62L S63H S63L S64H S64L S65H S65L
xcore VDDA VSS SINP SINN SOUTP SOUTN RINP RINN ROUTP ROUTN RST RSTN CMP VCMH VCMC IBS IBR IBC NP NN BIT BITB stage_core

* the comparator of stage 6 keeps its gates held until its later deadline, so they rejoin N only 0.3 ns
* before the stage samples again. A 6 um switch across the two nodes takes that kick off the followers.
xmr_d NP RSTN NN VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=8.72u pd=6.76u

* dac: the replica lines crossed like the sample capacitors; bit j has 2^(5-j) units, whose switches
* share one dacbit instance
xbit1 VSS VCMC RSTN NP NN S61H S61L t1a t1b t1c t1d dacbit m=16
xu1a t1a ROUTN unit16
xu1b t1b ROUTP unit16
xu1c t1c ROUTN unit16
xu1d t1d ROUTP unit16
xbit2 VSS VCMC RSTN NP NN S62H S62L t2a t2b t2c t2d dacbit m=8
xu2a t2a ROUTN unit8
xu2b t2b ROUTP unit8
xu2c t2c ROUTN unit8
xu2d t2d ROUTP unit8
xbit3 VSS VCMC RSTN NP NN S63H S63L t3a t3b t3c t3d dacbit m=4
xu3a t3a ROUTN unit4
xu3b t3b ROUTP unit4
xu3c t3c ROUTN unit4
xu3d t3d ROUTP unit4
xbit4 VSS VCMC RSTN NP NN S64H S64L t4a t4b t4c t4d dacbit m=2
xu4a t4a ROUTN unit2
xu4b t4b ROUTP unit2
xu4c t4c ROUTN unit2
xu4d t4d ROUTP unit2
xbit5 VSS VCMC RSTN NP NN S65H S65L t5a t5b t5c t5d dacbit m=1
xu5a t5a ROUTN unit1
xu5b t5b ROUTP unit1
xu5c t5c ROUTN unit1
xu5d t5d ROUTP unit1

* the signal lines make up the dac lines' extra load, full in reset and in series in hold
xd_p VSS SOUTP RSTN VCMC dummy_load cd=37.5f ce=14.5f
xd_n VSS SOUTN RSTN VCMC dummy_load cd=37.5f ce=14.5f
.ends stage6
