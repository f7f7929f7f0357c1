# FBDDA sizes

namespace eval okaweave::fbdda {}

# Each role is one device flavour at one length and current density,
# characterised by characterise.tcl at its reference size (w by fingers).
# A device takes its role's finger width and carries id_finger in each
# finger. The schematic and the layout read tail_ratio, the tail current
# over IBIAS, for both tails and for the fixed part of both loads, whose
# fingers are tail_ratio times those of the device that tail_copies names
# for each, less any fingers handed to the CMFB part. The CMFB part then
# carries 8 of the 28 uA at each first-stage node, which doubles the CM
# loop's DC transconductance and halves the output common-mode error
# that the copies' mismatch leaves. A role with vsb is
# characterised with its source that far above its body.
set okaweave::fbdda::design {
    ibias 2e-6
    tail_ratio 12
    tail_copies {MT MB M5-M6 {MB 4}}
    vcm 1.09
    swing 0.25
    cload 2e-12
    wiring 0.25e-12
    node_wiring 0.1e-12
    float_current 4e-6
    string_current 2e-6
    cmfb_current 4e-6
    reference_current 4e-6

    roles {
        input      {model nfet_01v8     pol 1  w 10 l 1 fingers 8  id_finger 1.5e-6  vds 0.6}
        input_body {model nfet_01v8     pol 1  w 10 l 1 fingers 8  id_finger 1.5e-6  vds 0.6 vsb 0.7}
        load       {model pfet_01v8     pol -1 w 9  l 2 fingers 28 id_finger 1e-6    vds 0.3}
        out_p      {model pfet_01v8_lvt pol -1 w 6  l 1 fingers 10 id_finger 1e-6    vds 0.9}
        float_p    {model pfet_01v8_lvt pol -1 w 12 l 1 fingers 8  id_finger 0.25e-6 vds 0.2}
        out_n      {model nfet_01v8     pol 1  w 2  l 1 fingers 10 id_finger 1e-6    vds 0.9}
        float_n    {model nfet_01v8     pol 1  w 6  l 1 fingers 8  id_finger 0.25e-6 vds 0.2 body out_n}
        bias_n     {model nfet_01v8     pol 1  w 8  l 2 fingers 2  id_finger 1e-6    vds 0.3}
        cmfb_n     {model nfet_01v8     pol 1  w 8  l 2 fingers 2  id_finger 1e-6    vds 0.3}
        cmfb_p     {model pfet_01v8_lvt pol -1 w 9  l 1.2 fingers 2 id_finger 1e-6    vds 0.3}
    }

    devices {
        M1-M4   {role input   fingers 8  count 4 about "input pairs, port p (M1, M2) and port n (M3, M4)"}
        M5-M6   {role load    fingers 20 count 2 about "first-stage loads, fixed part"}
        M7-M8   {role cmfb_p  fingers 8  count 2 about "first-stage loads, part set by the CMFB"}
        M9      {role out_p   fingers 10 count 2 about "output pfets"}
        M10     {role out_n   fingers 10 count 2 about "output nfets"}
        MFP     {role float_p fingers 8  count 2 about "floating pfets, each in its own well on its source"}
        MFN     {role float_n fingers 8  count 2 about "floating nfets"}
        D1      {role out_p   fingers 2  count 1 about "PMOS string, first diode"}
        D2      {role float_p fingers 8  count 1 about "PMOS string, second diode, in its own well on its source"}
        D3      {role out_n   fingers 2  count 1 about "NMOS string, first diode"}
        D4      {role float_n fingers 8  count 1 about "NMOS string, second diode"}
        MB      {role bias_n  fingers 2  count 1 about "IBIAS diode"}
        MT      {role bias_n  fingers 24 count 2 about "tails, tail_ratio times the IBIAS diode"}
        MS      {role bias_n  fingers 4  count 2 about "floating-pair sinks"}
        MSP     {role bias_n  fingers 2  count 1 about "PMOS string sink"}
        MCT     {role bias_n  fingers 4  count 1 about "CMFB tail"}
        MSN     {role load    fingers 2  count 1 about "NMOS string source, a copy of the fixed load reference"}
        MLR     {role load    fingers 4  count 1 about "fixed load reference diode"}
        MLC     {role float_p fingers 8  count 1 about "fixed load reference cascode, a copy of D2 in its own well, holding the drain of MLR at P1"}
        MRL     {role bias_n  fingers 4  count 1 about "fixed load reference sink"}
        MRC     {role input   fingers 4  count 1 about "fixed load reference sink cascode, gate on VCM, holding the drain of MRL at the tails' level"}
        MC1-MC2 {role cmfb_n  fingers 2  count 2 about "CMFB pair"}
        MCD     {role cmfb_p  fingers 2  count 2 about "CMFB diodes, the sense side driving M7 and M8"}
    }

    passives {
        cc  {model cap_mim_m3_1 w 28.5 l 28.5 units 4 about "Miller capacitor, each output"}
        ccm {model cap_mim_m3_1 w 10 l 10 units 1 about "CMFB capacitor, each output"}
        rc  {model res_high_po_1p41 w 1.41 l 4.6 segments 4 about "Miller zero resistor, each output"}
        rcm {model res_high_po_0p35 w 0.35 l 20 segments 24 about "CMFB resistors, both outputs, sense node at the middle"}
    }

    cells {
        input_pair {count 1 call {pair_quad -w 10 -l 1 -fingers 8 -ratio 8 -ring 1}}
        tail       {count 2 call {mirror_nfet -w 8 -l 2 -fingers 2 -ratio 12}}
        load       {count 2 call {mirror_pfet -w 9 -l 2 -fingers 4 -ratio 5}}
        load_cmfb  {count 2 call {mirror_pfet -device pfet_01v8_lvt -w 9 -l 1.2 -fingers 2 -ratio 4}}
        output_p   {count 1 call {mirror_pfet -device pfet_01v8_lvt -w 6 -l 1 -fingers 2 -ratio 10}}
        output_n   {count 1 call {mirror_nfet -w 2 -l 1 -fingers 2 -ratio 10}}
        floating_p {count 4 call {mirror_pfet -device pfet_01v8_lvt -w 12 -l 1 -fingers 4 -ratio 1}}
        floating_n {count 3 call {mirror_nfet -w 6 -l 1 -fingers 4 -ratio 1}}
        bias_n     {count 1 call {mirror_nfet -w 8 -l 2 -fingers 2 -ratio 10}}
        cmfb_pair  {count 1 call {pair_interdigitated -w 8 -l 2 -fingers 4 -ratio 2}}
        cc         {count 2 mim {-w 28.5 -l 28.5 -fingers 2 -rows 2}}
        ccm        {count 2 mim {-w 10 -l 10 -fingers 1 -rows 1}}
        rc         {count 2 call {res_array -w 1.41 -l 4.6 -fingers 4}}
        rcm        {count 1 call {res_array -w 0.35 -l 20 -fingers 24 -ratio 12}}
    }
}
