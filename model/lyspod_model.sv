// Real-number model classes of the slice, one block a file.
`timescale 1ps/1fs
package lyspod_model;

    `include "slice_params.sv"
    `include "pod_tx.sv"
    `include "rx_sampler.sv"
    `include "strobe_path.sv"
    `include "zq_replica.sv"
    `include "zq_cmp.sv"
    `include "event_heap.sv"

endpackage
