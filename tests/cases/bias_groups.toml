# device groups of the equalizer's bias loop, for the mismatch share study of Q1's collector current
[groups]
sense = ["XRSEN"]
divider = ["XRT1", "XRT2"]
comparator_pair = ["XMPA", "XMPB"]
comparator_sinks = ["XMNA", "XMNB", "XRDA", "XRDB"]
output_stage = ["XMO", "XCC", "XRDO", "XMPD"]
q1 = ["XQ1A", "XQ1B"]
base_feed = ["XRB"]
rest = [
  "XCIN", "XCBYP", "XQ2", "XCVCC", "XCCORE",
  "XRRA", "XRRB", "XCREF", "XRS1", "XRS2",
  "XRDR", "XRDG", "XRDC",
  "XMD1", "XCD1", "XMD2", "XCD2", "XMD3", "XCD3", "XMD4", "XCD4", "XMD5", "XCD5",
  "XDM1", "XDM2", "XDC1", "XDC2",
  "XS0", "XS1", "XS2", "XS3", "XISO",
  "XMT", "XMA", "XMB", "XRDL", "XRDD", "XML", "XMR", "XCB2", "XMV",
  "XRM", "XCM", "XRF", "XCF", "XRSH", "XCT8", "XCT12",
]
