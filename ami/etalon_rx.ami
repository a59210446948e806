(etalon_rx

    (Description "etalon-slicer receiver slice at 3 Gb/s NRZ: CTLE, summing-node latch gain and three-tap DFE with sign-sign LMS")

    (Reserved_Parameters
        (AMI_Version          (Usage Info) (Type String)  (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists       (Usage Info) (Type Boolean) (Value True))
        (Modulation           (Usage Info) (Type String)  (Value "NRZ"))
        (Ignore_Bits          (Usage Info) (Type Integer) (Value 40000)
            (Description "Bits of PRBS7 after which the DFE codes are adapted and held"))
    )

    (Model_Specific
        (corner (Usage In) (Type String) (List "tt" "ss" "ff") (Default "tt")
            (Description "Characterised corner of the slice: tt 1.8 V 27 C, ss 1.71 V 105 C, ff 1.89 V -40 C"))
        (tap1   (Usage Out) (Type Float) (Value 0)
            (Description "Tap 1 weight at the summing node (V)"))
        (tap2   (Usage Out) (Type Float) (Value 0)
            (Description "Tap 2 weight at the summing node (V)"))
        (tap3   (Usage Out) (Type Float) (Value 0)
            (Description "Tap 3 weight at the summing node (V)"))
        (level  (Usage Out) (Type Float) (Value 0)
            (Description "Error latch level at the summing node (V)"))
    )
)
