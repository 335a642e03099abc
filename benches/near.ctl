* The static search again, from the setting it last found: the code walks from search_code with
* half and quarter on until sign changes, which gives the search's result wherever the transfer is
* monotonic, then half is decided as the search decides it. Expects search_code in the const plot;
* leaves search_code and search_half there and the DAC at that setting with quarter off.
setplot const
let search_level = supply / 2
let near_step = 0
let near_done = 0
alter vquarter_src = $&supply
alter vhalf_src = $&supply
let code_apply = search_code
.include apply_code.ctl
op
if v(sign) gt search_level
  setplot const
  let near_step = 1
else
  setplot const
  let near_step = -1
end
while near_done eq 0
  let code_apply = search_code + near_step
  if code_apply lt 0
    let near_done = 1
  end
  if code_apply gt 63
    let near_done = 1
  end
  if near_done eq 0
.include apply_code.ctl
    op
    if v(sign) gt search_level
      setplot const
      if near_step gt 0
        let search_code = code_apply
      else
        let search_code = code_apply
        let near_done = 1
      end
    else
      setplot const
      if near_step gt 0
        let near_done = 1
      else
        let search_code = code_apply
      end
    end
  end
end
* walking down past code 0 leaves code 0, as the search does when every trial reads low
let code_apply = search_code
.include apply_code.ctl
alter vhalf_src = 0
op
if v(sign) gt search_level
  setplot const
  let search_half = 0
else
  setplot const
  let search_half = 1
end
let search_volts = supply * search_half
alter vhalf_src = $&search_volts
alter vquarter_src = 0
