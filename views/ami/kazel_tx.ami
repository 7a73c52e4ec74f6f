(kazel_tx
    (Description "KAZEL SST NRZ transmitter, two-tap FFE of 12 segments")
    (Reserved_Parameters
        (AMI_Version          (Usage Info) (Type String)  (Value "7.1"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists       (Usage Info) (Type Boolean) (Value True))
        (Max_Init_Aggressors  (Usage Info) (Type Integer) (Value 8))
        (Ignore_Bits          (Usage Info) (Type Integer) (Value 1))
    )
    (Model_Specific
        (post_segments (Usage In) (Type Integer) (Range 0 0 4) (Default 0)
            (Description "Segments of 12 on the inverted post-cursor"))
    )
)
