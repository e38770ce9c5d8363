clock path, corrector balance code over the input duty
* ============================================================================
* dcc_duty.sp  Corrector balance code for 40 to 55 % input clocks
* ============================================================================

.include ../circuits/tx_clkbuf.sp
.include ../circuits/tx_dcc.sp
.include ../circuits/tx_clkdist.sp

.param vdd = 1.8
.include $ROOT/benches/clock_source.inc

.save v(clk1500) v(vdd)

* ----------------------------------------------------------------------------
* Balance search
* ----------------------------------------------------------------------------

.options klu

* For each duty, code 64 first, then the range end on the side the even-odd
* difference points to. A range whose end has the same sign as code 64 never
* balances and gives that end code. Otherwise the code interpolated between
* the two, then single steps towards zero until the sign flips; the balance
* is the code nearer zero of the last two.

.control
set noaskquit
let duties = vector(4)
let duties[0] = 0.40
let duties[1] = 0.45
let duties[2] = 0.50
let duties[3] = 0.55
let lowest = 127
let highest = 0
let index = 0
while index < 4
  let level = duties[index]
  alterparam duty = $&level
  let eo = vector(128)*0
  let done = vector(128)*0
  let trial = 64
  let phase = 0
  let balance = -1
  let count = 0
  while balance < 0
    if done[trial] < 0.5
      alterparam code = $&trial
      reset
      tran 1p 5.75n 0 2p
      source $ROOT/benches/even_odd.ngs
      set measured = $&even_odd
      setplot const
      let eo[trial] = $measured
      let done[trial] = 1
      echo duty $&level code $&trial even_odd_ps $measured
      destroy all
    end
    let count = count + 1

    * next code
    if phase eq 0
      let phase = 1
      let trial = 127
      if eo[64] > 0
        let trial = 0
      end
    else
      if phase eq 1
        let phase = 2
        let low = 0
        let high = 64
        if trial > 64
          let low = 64
          let high = 127
        end
        if eo[low]*eo[high] > 0
          let balance = trial
        else
          let trial = floor(low + (high - low)*eo[low]/(eo[low] - eo[high]) + 0.5)
        end
      else
        let next = trial + 1
        if eo[trial] > 0
          let next = trial - 1
        end
        if next < 0
          let balance = trial
        end
        if next > 127
          let balance = trial
        end
        if balance < 0
          if done[next] > 0.5
            if eo[next]*eo[trial] <= 0
              let balance = trial
              if abs(eo[next]) < abs(eo[trial])
                let balance = next
              end
            end
          end
        end
        if balance < 0
          let trial = next
        end
      end
    end
    * A search that has not settled after 16 runs decides nothing, so the
    * run ends with an error rather than a code.
    if count > 16
      echo no balance found in 16 runs at duty $&level
      quit 1
    end
  end

  let percent = 100*level
  echo balance at $&percent % duty: code $&balance
  if balance < lowest
    let lowest = balance
  end
  if balance > highest
    let highest = balance
  end
  let index = index + 1
end

echo dcc_balance_code_min = $&lowest
echo dcc_balance_code_max = $&highest
.endc

.end
