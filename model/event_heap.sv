class event_heap;

    localparam int CAPACITY = 65536;

    real time_of[CAPACITY];
    int  code_of[CAPACITY];
    real value_of[CAPACITY];
    int  count;

    function new();
        count = 0;
    endfunction

    function int size();
        return count;
    endfunction

    // Events handed over at the same instant keep the order of their exact times, so that both edges of
    // a runt clock pulse reach the logic in order and the clock rests at the level it ends on.
    function bit earlier(real time_a, real value_a, real time_b, real value_b);
        return time_a < time_b || (time_a == time_b && value_a < value_b);
    endfunction

    function real first_time();
        return count > 0 ? time_of[0] : 1e30;
    endfunction

    function void push(real t, int code, real value);
        int i;
        int parent;
        if (count == CAPACITY) $fatal(1, "event_heap: more than %0d pending events", CAPACITY);
        i = count;
        count++;
        while (i > 0) begin
            parent = (i - 1) / 2;
            if (!earlier(t, value, time_of[parent], value_of[parent])) break;
            time_of[i] = time_of[parent];
            code_of[i] = code_of[parent];
            value_of[i] = value_of[parent];
            i = parent;
        end
        time_of[i] = t;
        code_of[i] = code;
        value_of[i] = value;
    endfunction

    function void pop(output real t, output int code, output real value);
        real last_time;
        int  last_code;
        real last_value;
        int  i;
        int  child;
        t = time_of[0];
        code = code_of[0];
        value = value_of[0];
        count--;
        if (count == 0) return;
        last_time = time_of[count];
        last_code = code_of[count];
        last_value = value_of[count];
        i = 0;
        forever begin
            child = 2 * i + 1;
            if (child >= count) break;
            if (child + 1 < count && earlier(time_of[child + 1], value_of[child + 1], time_of[child], value_of[child]))
                child++;
            if (!earlier(time_of[child], value_of[child], last_time, last_value)) break;
            time_of[i] = time_of[child];
            code_of[i] = code_of[child];
            value_of[i] = value_of[child];
            i = child;
        end
        time_of[i] = last_time;
        code_of[i] = last_code;
        value_of[i] = last_value;
    endfunction

endclass
