# Sample table

namespace eval test_samples {
    namespace path ::harness

    foreach name [olive::samples::names] {
        passes samples/$name/params {olive::samples::netlist $name}
    }
    fails samples/unknown {olive::samples::netlist nosuch} {no sample cell 'nosuch'}
}
