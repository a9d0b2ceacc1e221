# CDTA2: DC offset at X

In the first schematic X sat 60 mV above VCM at tt (58 mV at slow, 62 mV at fast), and z2 sank 3.4 uA of DC from N. With N driven at VCM this is a DC error current of about 110 nA at X, which Ra carries into n2 and z2 multiplies by 31. In the filter it would put about 60 mV on N and on OUT.

The p2 bias at RDV came from a PMOS on VBP, while the NMOS that removes it at X was a plain copy of the IB diode. The two chains differed by a few percent, and MP7 and MP9 each ran with about 1.2 V more drain voltage than the device they copy, which added 1 to 2 % each in the same direction.

We now take the X sink from a replica of the RDV bias (MP14 into the diode MP15, mirrored by MP10), so both ends come from VBP. MP7 has an NMOS cascode (MP11) whose gate sits on the p2 amplifier's tail node, a PMOS Vsg above VCM, so D7 stays within about 0.15 V of RDV. MP8 and MP9 have PMOS cascodes on VBC, a weak diode 0.3 V below VBP. X now sits 6 to 9 mV below VCM at the three corners (cdta2 op run on the schematic), and z2 carries 0.3 to 0.6 uA of DC.
