* OTA gain in the amplify configuration
* Appended to the loop bench's circuit. The outputs sit at the centre and at
* both ends of the swing, and each gain is read at 1 kHz.

.control
set num_threads=1
alterparam hold=0
alterparam share=0
alterparam vdm=1
foreach swing 0 0.33 -0.33
  alterparam offset=$swing
  reset
  op
  let output_diff = v(outp_ota) - v(outn_ota)
  if abs(output_diff - 2*$swing) > 0.01
    echo "gain deck stopped, outputs did not reach the swing: $&output_diff V"
    quit 1
  end
  ac dec 10 1k 10k
  let gain = (v(outp_ota) - v(outn_ota))/(v(sumn) - v(sump))
  let gain_db = db(gain[0])
  echo "amplify_gain_db = $&gain_db"
end
.endc
.end
