import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias
import follower
import holdcap
import kit
import ota
import peak_flag
import rectifier
import reset_switch

CHANNEL = 4.0      # routing channel between blocks in the row
GAP = 4.0          # between the row and the capacitor array
FLAG_LIFT = 0.3      # flag n-well just over the follower
HOLD_BAND = -2.0          # hold on Metal3 between the row and the array
RST_BAND = -3.4           # rst on Metal4 below the hold band
FB_END = -1.0             # fb stops 0.6 um above the hold band


def draw():
    cell = gdstk.Cell("core")
    block = kit.Block(cell)

    # ROW
    # bias is flipped so that vbn faces the OTA; the rectifier abuts the OTA so that x stays short
    bias_block = kit.Placed(cell, bias.draw(), 0.0, 0.0, mirror=True)
    ota_block = kit.Placed(cell, ota.draw(), bias_block.right + CHANNEL, 0.0)
    rect_block = kit.Placed(cell, rectifier.draw(), ota_block.right, 0.0)
    follower_block = kit.Placed(cell, follower.draw(), rect_block.right + CHANNEL, 0.0)
    reset_block = kit.Placed(cell, reset_switch.draw(), follower_block.right + CHANNEL, 0.0)
    right = reset_block.right + 2.0

    # PEAK FLAG
    # over the follower and abutting the rectifier, with the copy in the corner nearest the diode
    _, follower_strap = follower_block.pin("vdda")
    flag_block = kit.Placed(cell, peak_flag.draw(), rect_block.right, follower_strap[3] + FLAG_LIFT)
    _, flag_rail = flag_block.pins["vdda"][0]
    top_rail = (flag_rail[1] - 0.6, flag_rail[1] + 1.4)
    _, flag_vbn = flag_block.pin("vbn")
    vbn_band = flag_vbn[3] - 0.25

    # HOLD CAPACITOR
    # centred under the rectifier's hold output
    cap = holdcap.draw()
    cap_box = cap.cell.bounding_box()
    (_, cap_pin), = cap.pins["hold"]
    hold_x = kit.centre(rect_block.pin("hold")[1])[0]
    cap_x = hold_x - (cap_pin[0] + cap_pin[2]) / 2
    cap_y = -GAP - cap_box[1][1]
    cap_block = kit.Placed(cell, cap, cap_x, cap_y)

    # VSS
    # one Metal1 rail along the bottom of the row, tied down to the array's Metal5 sheet in the
    # first channel
    kit.hwire(cell, kit.METAL1, 0.0, reset_block.right, 0.5, width=1.0)
    link_x = bias_block.right + 1.0
    kit.vias(cell, kit.METAL1, kit.METAL5, link_x - 0.6, 0.0, link_x + 0.6, 1.0)
    kit.rect(cell, kit.METAL5, link_x - 0.6, cap_y + cap_box[1][1] - 1.0, link_x + 0.6, 1.0)
    block.pins["vss"] = [(kit.METAL1, (0.0, 0.0, reset_block.right, 1.0))]

    # VDDA
    # a Metal3 rail above the row, fed from each block's Metal1 strap
    kit.rect(cell, kit.METAL3, 0.0, top_rail[0], right, top_rail[1])
    for placed, x in ((bias_block, 7.0), (ota_block, ota_block.x + 10.0), (rect_block, rect_block.x + 9.0)):
        _, strap = placed.pin("vdda")
        kit.vias(cell, kit.METAL1, kit.METAL3, x - 0.6, strap[1] + 0.1, x + 0.6, strap[3] - 0.1)
        kit.rect(cell, kit.METAL3, x - 0.6, strap[3] - 0.1, x + 0.6, top_rail[1])
    block.pins["vdda"] = [(kit.METAL3, (0.0, top_rail[0], right, top_rail[1]))]

    # the follower's strap and the flag's lower strap reach the rail on Metal5 through the flag
    riser = follower_block.x + 15.0
    _, flag_strap = flag_block.pins["vdda"][1]
    for low, high in ((follower_strap[1], follower_strap[3]), (flag_strap[1], flag_strap[3])):
        kit.vias(cell, kit.METAL1, kit.METAL5, riser - 0.6, low + 0.1, riser + 0.6, high - 0.1)
    kit.vias(cell, kit.METAL3, kit.METAL5, riser - 0.6, top_rail[0], riser + 0.6, top_rail[1])
    kit.rect(cell, kit.METAL5, riser - 0.6, follower_strap[1] + 0.1, riser + 0.6, top_rail[1])
    for offset in (5.0, 15.0, 30.0, 40.0):
        x = flag_block.x + offset
        kit.vias(cell, kit.METAL1, kit.METAL3, x - 0.6, flag_rail[1] + 0.1, x + 0.6, flag_rail[3] - 0.1)

    # VBN
    # bias to the OTA tail in the first channel, then up and along Metal4 to the follower's sink
    _, bias_vbn = bias_block.pin("vbn")
    _, ota_vbn = ota_block.pin("vbn")
    jog_x = bias_block.right + 2.6
    kit.hwire(cell, kit.METAL2, bias_vbn[0], jog_x + kit.WIRE / 2, kit.centre(bias_vbn)[1], width=0.3)
    kit.vwire(cell, kit.METAL2, jog_x, kit.centre(ota_vbn)[1] - 0.2, kit.centre(bias_vbn)[1] + 0.15)
    kit.hwire(cell, kit.METAL2, jog_x - kit.WIRE / 2, ota_vbn[2], kit.centre(ota_vbn)[1])
    riser_x = jog_x
    kit.via_at(cell, kit.METAL2, kit.METAL3, riser_x, kit.centre(bias_vbn)[1])
    kit.vwire(cell, kit.METAL3, riser_x, kit.centre(bias_vbn)[1], vbn_band + 0.2)
    _, follower_vbn = follower_block.pin("vbn")
    sink_x = follower_block.right + 1.9
    kit.hwire(cell, kit.METAL2, follower_vbn[0], sink_x + 0.25, kit.centre(follower_vbn)[1], width=0.3)
    kit.via_at(cell, kit.METAL2, kit.METAL3, sink_x, kit.centre(follower_vbn)[1])
    # the sink's riser changes to Metal5 below the flag and crosses it to the band
    step_y = flag_block.y - 0.6
    kit.vwire(cell, kit.METAL3, sink_x, kit.centre(follower_vbn)[1], step_y + 0.25)
    kit.via_at(cell, kit.METAL3, kit.METAL5, sink_x, step_y)
    kit.vwire(cell, kit.METAL5, sink_x, step_y - 0.25, vbn_band + 0.25, width=0.5)
    kit.via_at(cell, kit.METAL4, kit.METAL5, sink_x, vbn_band)
    kit.via_at(cell, kit.METAL3, kit.METAL4, riser_x, vbn_band)
    kit.hwire(cell, kit.METAL4, riser_x - 0.25, sink_x + 0.25, vbn_band, width=0.5)
    kit.label(cell, "vbn", kit.METAL4, (riser_x + sink_x) / 2, vbn_band)

    # HOLD
    # a Metal3 band between the row and the array joins the rectifier output, the array's top
    # plates, the follower gate and the reset switch, and ends under the OTA's fb corner, where
    # analog draws the strap
    _, ota_fb = ota_block.pin("fb")
    fb_x = kit.centre(ota_fb)[0]
    _, rect_hold = rect_block.pin("hold")
    hold_x = kit.centre(rect_hold)[0]
    kit.via_at(cell, kit.METAL2, kit.METAL3, hold_x, kit.centre(rect_hold)[1], size=0.4)
    _, cap_hold = cap_block.pin("hold")
    kit.vwire(cell, kit.METAL3, hold_x, cap_hold[3] - 0.4, kit.centre(rect_hold)[1] + 0.2, width=0.8)
    _, follower_hold = follower_block.pin("hold")
    tap_x = rect_block.right + 2.0
    kit.hwire(cell, kit.METAL2, tap_x - 0.25, follower_hold[2], kit.centre(follower_hold)[1], width=0.3)
    kit.via_at(cell, kit.METAL2, kit.METAL3, tap_x, kit.centre(follower_hold)[1])
    kit.vwire(cell, kit.METAL3, tap_x, HOLD_BAND, kit.centre(follower_hold)[1])
    _, reset_hold = reset_block.pin("hold")
    reset_x = follower_block.right + 2.9
    kit.hwire(cell, kit.METAL2, reset_x - 0.25, reset_hold[2], kit.centre(reset_hold)[1], width=0.3)
    kit.via_at(cell, kit.METAL2, kit.METAL3, reset_x, kit.centre(reset_hold)[1])
    kit.vwire(cell, kit.METAL3, reset_x, HOLD_BAND, kit.centre(reset_hold)[1])
    kit.hwire(cell, kit.METAL3, fb_x - 0.4, reset_x + 0.2, HOLD_BAND, width=0.8)
    block.pin("hold", kit.METAL3, fb_x - 0.4, HOLD_BAND - 0.4, fb_x + 0.4, HOLD_BAND + 0.4)

    # FB
    # down from the OTA's corner to stop short of the hold band
    block.pin("fb", kit.METAL4, ota_fb[0], FB_END, ota_fb[2], ota_fb[1])

    # RST
    # from the reset switch's gate round the right end and back along Metal4 to the left edge
    _, reset_rst = reset_block.pin("rst")
    turn_x = right - 0.6
    kit.hwire(cell, kit.METAL2, reset_rst[0], turn_x + 0.25, kit.centre(reset_rst)[1], width=0.3)
    kit.via_at(cell, kit.METAL2, kit.METAL3, turn_x, kit.centre(reset_rst)[1])
    kit.vwire(cell, kit.METAL3, turn_x, RST_BAND, kit.centre(reset_rst)[1])
    kit.via_at(cell, kit.METAL3, kit.METAL4, turn_x, RST_BAND)
    kit.hwire(cell, kit.METAL4, 0.0, turn_x, RST_BAND)
    block.pin("rst", kit.METAL4, 0.0, RST_BAND - kit.WIRE / 2, 0.8, RST_BAND + kit.WIRE / 2)

    # the flag's rst joins the riser on its own track
    _, flag_rst = flag_block.pin("rst")
    rst_y = kit.centre(flag_rst)[1]
    kit.vwire(cell, kit.METAL3, turn_x, kit.centre(reset_rst)[1], rst_y + 0.15)
    kit.hwire(cell, kit.METAL3, flag_rst[0], turn_x + kit.WIRE / 2, rst_y, width=0.3)

    # VBASE
    _, reset_vbase = reset_block.pin("vbase")
    block.pin("vbase", kit.METAL2, reset_vbase[0], reset_vbase[1], right, reset_vbase[3])

    # OUT
    # up one layer at the follower's edge, so it crosses the vbn riser
    _, follower_out = follower_block.pin("out")
    out_x = follower_block.right + 0.6
    kit.hwire(cell, kit.METAL3, follower_out[0], out_x + 0.25, kit.centre(follower_out)[1], width=0.3)
    kit.via_at(cell, kit.METAL3, kit.METAL4, out_x, kit.centre(follower_out)[1])
    kit.hwire(cell, kit.METAL4, out_x - 0.25, right, kit.centre(follower_out)[1])
    block.pin("out", kit.METAL4, right - 0.8, kit.centre(follower_out)[1] - kit.WIRE / 2, right,
              kit.centre(follower_out)[1] + kit.WIRE / 2)

    # IN
    # alone over the bias block to the left edge
    _, pin = ota_block.pin("in")
    block.pin("in", kit.METAL2, 0.0, pin[1], pin[2], pin[3])

    # SLEEP AND SLEEPB
    for net in ("sleep", "sleepb"):
        _, pin = bias_block.pin(net)
        block.pins[net] = [(kit.METAL2, pin)]

    # IBIAS
    # up on Metal4 past the vdda rail to the top edge
    _, pin = bias_block.pin("ibias")
    ibias_x = kit.centre(pin)[0]
    kit.via_at(cell, kit.METAL2, kit.METAL4, ibias_x, pin[3] - 0.3, size=0.5)
    kit.vwire(cell, kit.METAL4, ibias_x, pin[3] - 0.55, top_rail[1] + 2.0, width=0.5)
    block.pins["ibias"] = [(kit.METAL4, (ibias_x - 0.25, top_rail[1] + 1.2, ibias_x + 0.25, top_rail[1] + 2.0))]

    # FLAG WIRING
    # x rises over the rectifier's diode and crosses to the copy's gate, clear of hold and nb
    _, rect_x = rect_block.pin("x")
    _, flag_x = flag_block.pin("x")
    diode_x = rect_block.x + rectifier.MIRROR_X + 0.15
    x_y = kit.centre(flag_x)[1]
    kit.vwire(cell, kit.METAL3, diode_x, kit.centre(rect_x)[1], x_y + 0.1, width=0.2)
    kit.hwire(cell, kit.METAL3, diode_x - 0.1, flag_x[2], x_y, width=0.2)

    # sleep up the left edge, then over the row to the flag; flag and flagb back to the left edge
    _, bias_sleep = bias_block.pin("sleep")
    _, flag_sleep = flag_block.pin("sleep")
    sleep_x, sleep_y = 0.3, kit.centre(flag_sleep)[1]
    kit.via_at(cell, kit.METAL2, kit.METAL3, sleep_x, kit.centre(bias_sleep)[1], size=0.4)
    kit.vwire(cell, kit.METAL3, sleep_x, kit.centre(bias_sleep)[1], sleep_y, width=0.3)
    kit.via23(cell, sleep_x, sleep_y)
    kit.hwire(cell, kit.METAL2, sleep_x - kit.PAD2 / 2, flag_sleep[0] + 0.1, sleep_y, width=0.29)
    for net in ("flag", "flagb"):
        _, pin = flag_block.pin(net)
        kit.hwire(cell, kit.METAL2, 0.0, pin[0] + 0.1, kit.centre(pin)[1], width=0.3)
        block.pins[net] = [(kit.METAL2, (0.0, pin[1], 0.8, pin[3]))]

    # flag's vss strap down to the row's rail on Metal5, between the hold tap and the follower
    _, flag_vss = flag_block.pin("vss")
    drop_x = flag_block.x + 3.0
    kit.vias(cell, kit.METAL1, kit.METAL5, drop_x - 0.4, flag_vss[1] + 0.1, drop_x + 0.4, flag_vss[3] - 0.1)
    kit.vias(cell, kit.METAL1, kit.METAL5, drop_x - 0.4, 0.1, drop_x + 0.4, 0.9)
    kit.rect(cell, kit.METAL5, drop_x - 0.4, 0.1, drop_x + 0.4, flag_vss[3] - 0.1)

    # PROBED NETS
    _, x_pin = ota_block.pin("x")
    kit.label(cell, "x", kit.METAL3, *kit.centre(x_pin))
    for net, layer, x, y in ota_block.labels("nl", "tail"):
        kit.label(cell, net, layer, x, y)

    block.label_ports()
    return block


if __name__ == "__main__":
    kit.write(draw().cell, kit.ROOT / "build" / "gds" / "core.gds")
